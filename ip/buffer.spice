.subckt buffer vdd vss in out ibias

* CURRENT SOURCE
XPD ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode on 100 nA, 25 nA/um, gm/ID 29
XPS out ibias vdd vdd sg13_lv_pmos w=80u l=1u ng=20 as=14.96p ad=13.6p ps=95.48u pd=86.8u ; 20 fingers of the diode, 2 uA, Vdsat near 0.1 V

* FOLLOWER
XSF vss in out out sg13_lv_pmos w=100u l=1u ng=10 as=20.4p ad=17p ps=124.08u pd=103.4u ; 20 nA/um, gm/ID 29, body at source for gain

* WIRE LOADS
XW1 ibias vss cparasitic c=2f
XW2 out vss cparasitic c=5f
.ends

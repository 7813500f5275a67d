.subckt ota5t vdd vss inp inn out ibias

* BIAS AND TAIL
XPD ibias ibias vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; diode on 20 nA, 16 nA/um, gm/ID 28
XPT tail ibias vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; tail 1:1, Vsd 0.4 V at slow_cold

* INPUT PAIR
* Wells at vref2, so the forward body bias lowers Vsg and the gate's overlap tunnelling.
* The forward-biased source junctions pass up to 0.4 pA into vref2 and none into the summing node.
XM1 mirror inp tail inp sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15 um2, gate current 18 fA tt, 57 fA fast_hot
XM2 out inn tail inp sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to XM1

* MIRROR LOAD
XN1 mirror mirror vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 29, L 40 um for gm/gds near 110 (NMOS Early voltage is low)
XN2 out mirror vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Vds 0.1 V at the low swing peak

* WIRE LOADS
XW1 tail vss cparasitic c=2f
XW2 mirror vss cparasitic c=2f
XW3 ibias vss cparasitic c=2f
.ends

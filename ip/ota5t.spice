.subckt ota5t vdd vss inp inn out ibias

* BIAS AND TAIL
XPD ibias ibias vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; diode on 20 nA, 16 nA/um, gm/ID 28
XPT tail ibias vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; tail 1:1, Vsd 0.18 V at slow_cold under the thick-oxide pair

* INPUT PAIR
* Thick oxide, so the pair draws no gate current through the pseudo-resistor. Wells at the tail,
* since with wells on vdd the channel's operating point was not found at slow_cold and 1.32 V.
XM1 mirror inp tail tail sg13_hv_pmos w=40u l=8u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; long for Vsg, XM2 saturated 0.3 V above vref2 at fast_hot
XM2 out inn tail tail sg13_hv_pmos w=40u l=8u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; matched to XM1, 320 um2 for 1/f noise and offset
* The thick-oxide gates leave the summing node with the pseudo-resistor alone, whose elements
* saturate while the loop is open, and the operating point was lost on slow_cold samples.
* A thin-oxide gate on the summing node, its channel on vref2, tunnels 0.14 to 4.2 pS at zero
* bias (slow_cold to fast_hot), which the gmin path of the op follows as it did the lv pair's gates.
XGL inp inn inp inp sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 um2, carries the OTA's offset times its conductance, under 30 fA

* MIRROR LOAD
XN1 mirror mirror vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gm/ID 29, L 40 um for gm/gds near 110 (NMOS Early voltage is low)
XN2 out mirror vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Vds 0.1 V at the low swing peak

* WIRE LOADS
XW1 tail vss cparasitic c=2f
XW2 mirror vss cparasitic c=2f
XW3 ibias vss cparasitic c=2f
.ends

.subckt pseudores a b ref vbp vdd vss

* BIAS CURRENTS
XPM mid vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; 3.75 nA each, a quarter of a stage bias unit, 2 fingers
XPN nref vbp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XND nref nref vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long and narrow, so the lv NMOS keeps some Vgs at fast_hot
XNA low nref vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 3.75 nA out of low
XNC gate nref vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 3.75 nA out of gate

* GATE BIAS
* The element's Vsg is Vsg(A) - Vsg(B) + Vsg(C), weak-inversion PMOS of one length with
* their wells at their sources, so threshold and slope cancel and its saturation current
* follows 3.75 nA * W_E*W_B/(W_A*W_C). R then moves about 3 times over the corners, where
* a gate held at a fixed offset moves it by two decades.
XA low low ref ref sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.88u pd=330.88u ; A: diode from ref, 16 units, 160 um, 16 fingers
XB vss low mid mid sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; B: follower up from low
XC gate gate mid mid sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.88u pd=330.88u ; C: diode down from mid, 16 units, 160 um, 16 fingers

* ELEMENT
XE b gate a a sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; saturates near 0.4 pA from a to b at tt, exponential from b to a

* WIRE LOADS
XW1 gate vss cparasitic c=3f
XW2 mid vss cparasitic c=5f
XW3 low vss cparasitic c=5f
XW4 nref vss cparasitic c=2f
.ends

.subckt pseudores_sym a b ref vbp vdd vss

* Two elements in series, each saturating in one direction, so the output swing of stage 2
* cannot drive the pair into exponential conduction. A single element did, and gave 1.1%
* THD at 100 Hz. E1 is biased from ref as in pseudores,
* E2 from b itself through the follower F, the gate of which is the only load on b.

* BIAS CURRENTS
XPM mid1 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; two quarter units of the stage bias diode into mid1
XPF top2 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; two quarter units into top2
XPN nref vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; one quarter unit for each of the three sinks
XND nref nref vss vss sg13_lv_nmos w=1u l=40u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; diode, long and narrow, so the lv NMOS keeps some Vgs at fast_hot
XNA low1 nref vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; quarter-unit sinks
XNC gate1 nref vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNY gate2 nref vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* E1 GATE, FROM REF
XA low1 low1 ref ref sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode from ref, 16 units of 10/4
XB vss low1 mid1 mid1 sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower
XC gate1 gate1 mid1 mid1 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from mid1, 16 units of 10/4

* E2 GATE, FROM B
* Vsg(E2) = Vsg(X) + Vsg(Y) - Vsg(F), the same translinear sum as for E1.
XF vss b top2 top2 sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower up from b
XX low2 low2 top2 top2 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from top2, 16 units of 10/4
XY gate2 gate2 low2 low2 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from low2, 16 units of 10/4

* ELEMENTS
XE1 m gate1 a a sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; saturates from a to m
XE2 m gate2 b b sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; saturates from b to m

* WIRE LOADS
XW1 gate1 vss cparasitic c=3f
XW2 gate2 vss cparasitic c=3f
XW3 mid1 vss cparasitic c=5f
XW4 top2 vss cparasitic c=5f
XW5 low1 vss cparasitic c=5f
XW6 low2 vss cparasitic c=5f
XW7 nref vss cparasitic c=2f
XW8 m vss cparasitic c=2f
.ends

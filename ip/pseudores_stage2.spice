.subckt pseudores_stage2 a b ref vbp vdd vss

* The two-element pseudo-resistor of stage 1 with narrow, long elements and wide followers.
* The gate overlap of a 0.5/2 element held 0.12 V into accumulation tunnelled about 0.13 pA
* from each terminal at fast_hot, which pulled stage 2's output off vref2. A 0.15 um element
* cuts the overlap, and the wider followers bring its gate to 57 mV from its source at fast_hot.
* Vsg(E1) = Vsg(A) - Vsg(B) + Vsg(C) and Vsg(E2) = Vsg(X) + Vsg(Y) - Vsg(F), so the element
* current follows a fixed fraction of the bias over the corners.

* BIAS CURRENTS
XPM mid1 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; two quarter units of the stage bias diode into mid1
XPF top2 vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; two quarter units into top2
XPN nref vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; one quarter unit for each of the three sinks
XND nref nref vss vss sg13_lv_nmos w=0.3u l=100u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u ; diode, long and narrow, so the lv NMOS stays saturated at fast_hot, where a 0.5/40 diode sat near Vgs = 0.1 V and its sinks ran high
XNA low1 nref vss vss sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; quarter-unit sinks
XNC gate1 nref vss vss sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNY gate2 nref vss vss sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* E1 GATE, FROM REF
XA low1 low1 ref ref sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode from ref, 16 units of 10/4
XB vss low1 mid1 mid1 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; follower, 8 times the stage 1 width, lifts gate1 by about 70 mV
XC gate1 gate1 mid1 mid1 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from mid1, 16 units of 10/4

* E2 GATE, FROM B
XF vss b top2 top2 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; follower up from b, as XB
XX low2 low2 top2 top2 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from top2, 16 units of 10/4
XY gate2 gate2 low2 low2 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from low2, 16 units of 10/4

* ELEMENTS
XE1 m gate1 a a sg13_lv_pmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; saturates from a to m, 108 GOhm for the pair at fast_hot
XE2 m gate2 b b sg13_lv_pmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; saturates from b to m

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

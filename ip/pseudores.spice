.subckt pseudores a b ref vbp vdd vss

* Two elements in series, each saturating in one direction, so the output swing cannot drive
* the pair into exponential conduction. A single element did, and gave 1.1% THD at 100 Hz.
* E1 is biased from ref, E2 from b itself through the follower F, whose gate is the only
* load on b. Each element's Vsg is a translinear sum of weak-inversion PMOS of one length
* with their wells at their sources, Vsg(A) - Vsg(B) + Vsg(C) for E1, so threshold and slope
* cancel and its saturation current follows a fixed fraction of the bias over the corners.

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
XB vss low1 mid1 mid1 sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower
XC gate1 gate1 mid1 mid1 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from mid1, 16 units of 10/4

* E2 GATE, FROM B
* Vsg(E2) = Vsg(X) + Vsg(Y) - Vsg(F), the same translinear sum as for E1.
XF vss b top2 top2 sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower up from b
XX low2 low2 top2 top2 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from top2, 16 units of 10/4
XY gate2 gate2 low2 low2 sg13_lv_pmos w=160u l=4u ng=16 as=54.4p ad=54.4p ps=330.9u pd=330.9u ; diode down from low2, 16 units of 10/4

* ELEMENTS
XE1 m gate1 a a sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; saturates from a to m
XE2 m gate2 b b sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; saturates from b to m

.ends

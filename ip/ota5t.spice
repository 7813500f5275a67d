.subckt ota5t vdd vss inp inn out ibias

* BIAS AND TAIL
XPD ibias ibias vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u ; diode on 20 nA, 16 nA/um, gm/ID 28
XPT tail ibias vdd vdd sg13_lv_pmos w=0.625u l=2u ng=1 as=0.2125p ad=0.2125p ps=1.93u pd=1.93u ; tail 1:2, 10 nA: thermal noise of stage 2 is negligible at the channel input

* INPUT PAIR
* Thin oxide, wells on vdd. The reverse body bias raises Vsg to 0.30 V at fast_hot, so XM2 stays
* saturated with out 0.2 V above vref2: wells at the tail gave 1.97% THD at fast_hot, wells at the
* gates 3.1%, wells on vdd 0.14%.
XM1 mirror inp tail vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 um2 for 1/f noise (29 uV gate-referred, 1 to 200 Hz, fast_hot)
XM2 out inn tail vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM1; gate current into inn 0.35, 0.11 and 1.25 pA at tt, slow_cold and fast_hot

* MIRROR LOAD
XN1 mirror mirror vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; W/L 1/80 puts mirror 0.14 V above vss at fast_hot; 2/40 left it at 0.09 V, near triode, for 20 mV of offset
XN2 out mirror vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XN1, 80 um2 as the 2/40 it replaces

* GATE CURRENT RETURN
* XM2's source overlap and channel tunnel into inn. XK is a thin-oxide gate of the same kind,
* biased the other way round: source, drain and well on inn, gate on vk, one Vsg of a replica
* below vref2, so inn loses a current that follows XM2's over the corners. XR sets vk with XM1's
* current (XNR copies XN1). At slow_cold vk sits at 66 mV, below the 4 UT that saturates XNR.
XNR vk mirror vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of XN1, XM1's current into XR
XR vk vk inp inp sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; replica at 1/32 of XM1's density, well at its source; 2 and 4 um left tt short against slow_cold and fast_hot
XK inn vk inn inn sg13_lv_pmos w=2.3u l=1u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; 0.15, 0.044 and 0.44 pA per um of width at tt, slow_cold and fast_hot (a copy of stage2_leak, sum held at vref2); width set on calibrate's stage2_drop_mv at the three corners
* XJ's junctions to the substrate leak out of inn by perimeter, about 30 times more at fast_hot
* than at tt, where XK alone falls short. Its gate, source and drain sit together on inn.
XJ inn inn inn vss sg13_lv_nmos w=1u l=1u ng=1 as=13.5p ad=13.5p ps=90.6u pd=90.6u ; 1/1 um gate, each diffusion a 0.3 um wide, 45 um long strip: 180 um of perimeter

* WIRE LOADS
XW1 tail vss cparasitic c=2f
XW2 mirror vss cparasitic c=2f
XW3 ibias vss cparasitic c=2f
.ends

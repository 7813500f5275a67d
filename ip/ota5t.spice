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
* XM2's source overlap and channel tunnel into inn. XK and XKV are thin-oxide gates of the same
* kind biased the other way round, with source, drain and well on inn, so inn loses a current
* that follows XM2's over process, supply and temperature. XK's gate sits on vk, one Vsg of the
* replica XR below vref2 (XNR copies XN1, so XR carries XM1's current). XK's long channel
* brings its slow-to-fast ratio down to XM2's. XKV's gate on vss adds the part that grows with
* temperature and supply, as XM2's does. XJ is a trim: its junctions leak by perimeter with
* temperature alone, so it stays small.
XNR vk mirror vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of XN1, XM1's current into XR
XR vk vk inp inp sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; replica at 1/12 of XM1's density, well at its source; 2 um left slow transistors short at 70 C and 1.32 V
XK inn vk inn inn sg13_lv_pmos w=0.70u l=48u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; 1 um long took 36% too much at fast transistors and 0 C; 0.70 against 0.74 um centres the tt mismatch samples
XKV inn vss inn inn sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, more returns too much at fast transistors and 1.32 V
XJ inn inn inn vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; plain 1/1 um diffusions, 5.4 um of perimeter, brings ss at 70 C and 1.32 V back from +24 mV

* WIRE LOADS
XW1 tail vss cparasitic c=2f
XW2 mirror vss cparasitic c=2f
XW3 ibias vss cparasitic c=2f
.ends

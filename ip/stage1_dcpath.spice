.subckt stage1_dcpath vdd vss vref sum out ibias

* SERVO AMPLIFIER
XAT atail ibias vdd vdd sg13_lv_pmos w=8u l=64u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; quarter of the stage bias unit in W/L, 3 nA, 512 um2 for 1/f: its noise reaches the output through the unequal split of the tail
XAP adiode vref atail atail sg13_lv_pmos w=16u l=16u ng=1 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; non-inverting input, W/L of the inverting one and 256 um2 for 1/f, since its gate current flows into vref
XAN gate integ atail atail sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; inverting input, 9 um2 for 1/f: its gate current flows through R_in, and 4/4 lost ops at tt and slow_cold
XAD adiode adiode vss vss sg13_lv_nmos w=4u l=80u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror diode, 320 um2 for 1/f, L of XSI
XAM gate adiode vss vss sg13_lv_nmos w=4u l=80u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror output

* INTEGRATOR
* Proportional path C_in/C_int and integral path R_in*C_int, so the damping of the low
* cut-off rests on a capacitor ratio and not only on the pseudo-resistor across C2.
XRI1 integ rin vref ibias vdd vss pseudores
XRI2 rin out vref ibias vdd vss pseudores
XCN out integ cap_cmim w=25.8u l=25.8u ; C_in, 1 pF
XCI1 gate integ cap_cmim w=73u l=73u ; C_int, 5 units of 8 pF
XCI2 gate integ cap_cmim w=73u l=73u
XCI3 gate integ cap_cmim w=73u l=73u
XCI4 gate integ cap_cmim w=73u l=73u
XCI5 gate integ cap_cmim w=73u l=73u

* SINK
* The servo's output follows the sink's source level, so XSD's W/L also sets XAN's Vgd. Its
* drain part of the gate current then offsets the source part at tt and slow_cold, which
* keeps out1 within the pseudo-resistor's budget with the larger XAN.
* The lv NMOS passes about 190 pA at Vgs = 0 at fast_hot, so the sink source sits one
* PMOS diode below vref and its gate can go below its source.
XSK sum gate source vss sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long and narrow, 12 pA near Vgs = 0.01 V at tt
XSD source source vref vref sg13_lv_pmos w=8u l=80u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; source level diode, 640 um2 for 1/f, W/L 0.1 for XAN's Vgd (above)
XSI source adiode vss vss sg13_lv_nmos w=4u l=80u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode current, equal to one amplifier branch
* The leak PMOS at Vsg = 0 carries a part of the input gate current, most of it at fast_hot,
* so the servo's sink carries less there and its gm, which sets the servo's share, falls.
XSL source sum sum sum sg13_lv_pmos w=3u l=40u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 8.7 pA at fast_hot (either supply), 0.45 pA at tt, 41% of the extracted gate current at code 0 and fast_hot (21 pA)

.ends

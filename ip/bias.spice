.subckt bias_segment a b vss
XR1 a b vss rppd w=0.5u l=96u  ; 49 kOhm at tt
.ends bias_segment

.subckt bias_rung a b vss
XR1 a b vss rppd w=0.5u l=25.93u  ; equal to 8 ladder units in series (13.3 kOhm at tt, within 0.45% at the corners), one device for simulation speed
.ends bias_rung

.subckt bias_unit d g vss
XM1 d g vss vss sg13_lv_nmos w=0.5u l=60u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; gm/ID 21 at 5 nA, 30 um2 for 0.43% sigma between outputs
.ends bias_unit

.subckt bias_cascode d g s vss
XM1 d g s vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 nA, gm/ID 28
.ends bias_cascode

.subckt bias_inverter out in vdd vss
XM1 out in vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; logic, l 0.5 um for low leakage
XM2 out in vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; logic
XC1 out vss cparasitic c=1f
.ends bias_inverter

.subckt bias_bit code gate_n line vdd vss
XINV code_b code vdd vss bias_inverter
* Two devices in series on each side, so the off side leaks far less than one unit current
* at fast_hot. The pass devices are small, because their gate tunnelling current flows into gate_n.
XMA1 pass code gate_n vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.08 um2 of gate
XMA2 line code pass vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMB1 line code_b hold vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; pulls the unit gates to vss
XMB2 hold code_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1 line vss cparasitic c=5f
.ends bias_bit

.subckt bias vdd vss vref code3 code2 code1 code0 sensor_en ibias1 irep ibias2 ibuf vref2 vstepp vstepn vreset vmid

* BETA MULTIPLIER
* PMOS pair in weak inversion, each in its own n-well at its source, so I0 = n*UT*ln(8)/R, 80 nA at tt.
* The NMOS side is a cascoded mirror of 16 DAC units, which also serves as the DAC reference.
XMP1 gate_p gate_p vdd vdd sg13_lv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; W/L 5, gm/ID 29 at 80 nA
XMP2a vcas gate_p core_s core_s sg13_lv_pmos w=160u l=4u ng=8 as=54.4p ad=54.4p ps=325.44u pd=325.44u ; K = 8 units, well at core_s, 8 fingers
XR1 vdd core_r1 vss bias_segment
XR2 core_r1 core_r2 vss bias_segment
XR3 core_r2 core_r3 vss bias_segment
XR4 core_r3 core_r4 vss bias_segment
XR5 core_r4 core_r5 vss bias_segment
XR6 core_r5 core_r6 vss bias_segment
XR7 core_r6 core_r7 vss bias_segment
XR8 core_r7 core_r8 vss bias_segment
XR9 core_r8 core_r9 vss bias_segment
XR10 core_r9 core_r10 vss bias_segment
XR11 core_r10 core_r11 vss bias_segment
XR12 core_r11 core_r12 vss bias_segment
XR13 core_r12 core_r13 vss bias_segment
XR14 core_r13 core_r14 vss bias_segment
XR15 core_r14 core_r15 vss bias_segment
XR16 core_r15 core_r16 vss bias_segment
XR17 core_r16 core_s vss bias_segment
XCC vcas vcas gate_n vss sg13_lv_nmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; diode, sets vcas, 4 fingers
XCM gate_p vcas mirror_d vss sg13_lv_nmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; cascode, 4 fingers of 2/1 at 20 nA
XND gate_n gate_n vss vss sg13_lv_nmos w=8u l=60u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; diode, 16 units at 5 nA, 16 fingers
XNM mirror_d gate_n vss vss sg13_lv_nmos w=8u l=60u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; core mirror, 16 units of 0.5/60

* START-UP
* MK lifts vcas while kick is low. Once the core runs, MS charges kick to vdd, and
* neither device carries current afterwards.
XMK vcas kick vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; strong kick, off leakage under 0.1 nA
XMS kick gate_p vdd vdd sg13_lv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; core unit, 80 nA into CK
XCK kick vss cap_cmim w=10u l=10u  ; 150 fF holds kick low through the supply ramp

* CODE SWITCHES
* Each bit ties the gates of its units to gate_n or to vss.
XBIT0 code0 gate_n line0 vdd vss bias_bit
XBIT1 code1 gate_n line1 vdd vss bias_bit
XBIT2 code2 gate_n line2 vdd vss bias_bit
XBIT3 code3 gate_n line3 vdd vss bias_bit
XINV sensor_en_b sensor_en vdd vss bias_inverter

* STAGE 1 CURRENT
XI1_FIX ibias1_sum gate_n vss vss sg13_lv_nmos w=8u l=60u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; 16 fixed units of 0.5/60 at 5 nA, 16 fingers
XI1_B0 ibias1_sum line0 vss vss sg13_lv_nmos w=0.5u l=60u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bit 0, 1 unit of 0.5/60
XI1_B1 ibias1_sum line1 vss vss sg13_lv_nmos w=1u l=60u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; bit 1, 2 units of 0.5/60
XI1_B2 ibias1_sum line2 vss vss sg13_lv_nmos w=2u l=60u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u ; bit 2, 4 units of 0.5/60
XI1_B3 ibias1_sum line3 vss vss sg13_lv_nmos w=4u l=60u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; bit 3, 8 units of 0.5/60
XC1 ibias1_c vcas ibias1_sum vss sg13_lv_nmos w=12u l=1u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u ; 6 units, 120 nA at code 8, 6 fingers
XMSW1 ibias1 vss ibias1_c vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches MSW2

* REPLICA CURRENT
XIR_FIX irep_sum gate_n vss vss sg13_lv_nmos w=8u l=60u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; 16 fixed units of 0.5/60 at 5 nA, 16 fingers
XIR_B0 irep_sum line0 vss vss sg13_lv_nmos w=0.5u l=60u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bit 0, 1 unit of 0.5/60
XIR_B1 irep_sum line1 vss vss sg13_lv_nmos w=1u l=60u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; bit 1, 2 units of 0.5/60
XIR_B2 irep_sum line2 vss vss sg13_lv_nmos w=2u l=60u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u ; bit 2, 4 units of 0.5/60
XIR_B3 irep_sum line3 vss vss sg13_lv_nmos w=4u l=60u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; bit 3, 8 units of 0.5/60
XC2 irep_c vcas irep_sum vss sg13_lv_nmos w=12u l=1u ng=6 as=4.08p ad=4.08p ps=28.08u pd=28.08u ; cascode 2/1, 6 fingers
* PMOS, since an NMOS switch at full gate drive tunnels about 1 nA into the output at fast_hot
XMSW2 irep sensor_en_b irep_c vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; off with its gate above its source

* FIXED OUTPUTS
XMP4 vcasf gate_p vdd vdd sg13_lv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; core unit, 80 nA
XCF vcasf vcasf fixed_n vss sg13_lv_nmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; diode, sets vcasf, 4 fingers
XMF fixed_n fixed_n vss vss sg13_lv_nmos w=8u l=20u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; gm/ID 26 at 5 nA, 16 fingers
XMO2 ibias2_n fixed_n vss vss sg13_lv_nmos w=2u l=20u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u ; 4 units, 20 nA, 4 fingers
XCO ibias2 vcasf ibias2_n vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode 2/1
XMOB ibuf_n fixed_n vss vss sg13_lv_nmos w=10u l=20u ng=20 as=3.4p ad=3.4p ps=33.6u pd=33.6u ; 20 units, 100 nA, 20 fingers
XCOB ibuf vcasf ibuf_n vss sg13_lv_nmos w=10u l=1u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u ; cascode 2/1, 5 fingers

* VREF2 DIVIDER
* 8 over 12 equal segments, 0.98 MOhm
XRV1 vref vref2_top1 vss bias_segment
XRV2 vref2_top1 vref2_top2 vss bias_segment
XRV3 vref2_top2 vref2_top3 vss bias_segment
XRV4 vref2_top3 vref2_top4 vss bias_segment
XRV5 vref2_top4 vref2_top5 vss bias_segment
XRV6 vref2_top5 vref2_top6 vss bias_segment
XRV7 vref2_top6 vref2_top7 vss bias_segment
XRV8 vref2_top7 vref2 vss bias_segment
XRV1x vref2 vref2_bot1 vss bias_segment
XRV2x vref2_bot1 vref2_bot2 vss bias_segment
XRV3x vref2_bot2 vref2_bot3 vss bias_segment
XRV4x vref2_bot3 vref2_bot4 vss bias_segment
XRV5x vref2_bot4 vref2_bot5 vss bias_segment
XRV6x vref2_bot5 vref2_bot6 vss bias_segment
XRV7x vref2_bot6 vref2_bot7 vss bias_segment
XRV8x vref2_bot7 vref2_bot8 vss bias_segment
XRV9x vref2_bot8 vref2_bot9 vss bias_segment
XRV10x vref2_bot9 vref2_bot10 vss bias_segment
XRV11x vref2_bot10 vref2_bot11 vss bias_segment
XRV12x vref2_bot11 vss vss bias_segment

* CALIBRATION LADDER
* 640 units, so dV = VDD/40 is 16 units and VTH = 43 units (VTH/dV = 2.69, centred in the
* whole channel under mismatch, see the sensor notes). The replica sees a quarter of dV.
* Each unit moved across vreset, between the RL_ta and RL_tb strings, moves VTH by 2.3% and
* fH after calibration by about 2%, keeping 640 in all.
XRL_top1 ladder_on ladder_top1 vss bias_rung
XRL_top2 ladder_top1 ladder_top2 vss bias_rung
XRL_top3 ladder_top2 ladder_top3 vss bias_rung
XRL_top4 ladder_top3 ladder_top4 vss bias_rung
XRL_top5 ladder_top4 ladder_top5 vss bias_rung
XRL_top6 ladder_top5 ladder_top6 vss bias_rung
XRL_top7 ladder_top6 ladder_top7 vss bias_rung
XRL_top8 ladder_top7 ladder_top8 vss bias_rung
XRL_top9 ladder_top8 ladder_top9 vss bias_rung
XRL_top10 ladder_top9 ladder_top10 vss bias_rung
XRL_top11 ladder_top10 ladder_top11 vss bias_rung
XRL_top12 ladder_top11 ladder_top12 vss bias_rung
XRL_top13 ladder_top12 ladder_top13 vss bias_rung
XRL_top14 ladder_top13 ladder_top14 vss bias_rung
XRL_top15 ladder_top14 ladder_top15 vss bias_rung
XRL_top16 ladder_top15 ladder_top16 vss bias_rung
XRL_top17 ladder_top16 ladder_top17 vss bias_rung
XRL_top18 ladder_top17 ladder_top18 vss bias_rung
XRL_top19 ladder_top18 ladder_top19 vss bias_rung
XRL_top20 ladder_top19 ladder_top20 vss bias_rung
XRL_top21 ladder_top20 ladder_top21 vss bias_rung
XRL_top22 ladder_top21 ladder_top22 vss bias_rung
XRL_top23 ladder_top22 ladder_top23 vss bias_rung
XRL_top24 ladder_top23 ladder_top24 vss bias_rung
XRL_top25 ladder_top24 ladder_top25 vss bias_rung
XRL_top26 ladder_top25 ladder_top26 vss bias_rung
XRL_top27 ladder_top26 ladder_top27 vss bias_rung
XRL_top28 ladder_top27 ladder_top28 vss bias_rung
XRL_top29 ladder_top28 ladder_top29 vss bias_rung
XRL_top30 ladder_top29 ladder_top30 vss bias_rung
XRL_top31 ladder_top30 ladder_top31 vss bias_rung
XRL_top32 ladder_top31 ladder_top32 vss bias_rung
XRL_top33 ladder_top32 ladder_top33 vss bias_rung
XRL_top34 ladder_top33 ladder_top34 vss bias_rung
XRL_top35 ladder_top34 ladder_top35 vss bias_rung
XRL_top36 ladder_top35 ladder_top36 vss bias_rung
XRL_top37 ladder_top36 ladder_top37 vss bias_rung
XRL_top38 ladder_top37 ladder_top38 vss bias_rung
XRL_top39 ladder_top38 vstepp vss bias_rung
XRL_p vstepp vmid vss bias_rung
XRL_n vmid vstepn vss bias_rung
XRL_th1 vstepn ladder_th1 vss bias_rung
XRL_th2 ladder_th1 ladder_th2 vss bias_rung
XRL_th3 ladder_th2 ladder_th vss bias_rung
XRL_ta1 ladder_th ladder_ta1 vss rppd w=0.5u l=3u
XRL_ta2 ladder_ta1 ladder_ta2 vss rppd w=0.5u l=3u
XRL_ta3 ladder_ta2 ladder_ta3 vss rppd w=0.5u l=3u
XRL_ta4 ladder_ta3 ladder_ta4 vss rppd w=0.5u l=3u
XRL_ta5 ladder_ta4 ladder_ta5 vss rppd w=0.5u l=3u
XRL_ta6 ladder_ta5 ladder_ta6 vss rppd w=0.5u l=3u
XRL_ta7 ladder_ta6 ladder_ta7 vss rppd w=0.5u l=3u
XRL_ta8 ladder_ta7 ladder_ta8 vss rppd w=0.5u l=3u
XRL_ta9 ladder_ta8 ladder_ta9 vss rppd w=0.5u l=3u
XRL_ta10 ladder_ta9 ladder_ta10 vss rppd w=0.5u l=3u
XRL_ta11 ladder_ta10 vreset vss rppd w=0.5u l=3u
XRL_tb0 vreset ladder_tb0 vss rppd w=0.5u l=3u
XRL_tb1 ladder_tb0 ladder_tb1 vss rppd w=0.5u l=3u
XRL_tb2 ladder_tb1 ladder_tb2 vss rppd w=0.5u l=3u
XRL_tb3 ladder_tb2 ladder_tb3 vss rppd w=0.5u l=3u
XRL_tb4 ladder_tb3 ladder_tb vss rppd w=0.5u l=3u
XRL_bot1 ladder_tb ladder_bot1 vss bias_rung
XRL_bot2 ladder_bot1 ladder_bot2 vss bias_rung
XRL_bot3 ladder_bot2 ladder_bot3 vss bias_rung
XRL_bot4 ladder_bot3 ladder_bot4 vss bias_rung
XRL_bot5 ladder_bot4 ladder_bot5 vss bias_rung
XRL_bot6 ladder_bot5 ladder_bot6 vss bias_rung
XRL_bot7 ladder_bot6 ladder_bot7 vss bias_rung
XRL_bot8 ladder_bot7 ladder_bot8 vss bias_rung
XRL_bot9 ladder_bot8 ladder_bot9 vss bias_rung
XRL_bot10 ladder_bot9 ladder_bot10 vss bias_rung
XRL_bot11 ladder_bot10 ladder_bot11 vss bias_rung
XRL_bot12 ladder_bot11 ladder_bot12 vss bias_rung
XRL_bot13 ladder_bot12 ladder_bot13 vss bias_rung
XRL_bot14 ladder_bot13 ladder_bot14 vss bias_rung
XRL_bot15 ladder_bot14 ladder_bot15 vss bias_rung
XRL_bot16 ladder_bot15 ladder_bot16 vss bias_rung
XRL_bot17 ladder_bot16 ladder_bot17 vss bias_rung
XRL_bot18 ladder_bot17 ladder_bot18 vss bias_rung
XRL_bot19 ladder_bot18 ladder_bot19 vss bias_rung
XRL_bot20 ladder_bot19 ladder_bot20 vss bias_rung
XRL_bot21 ladder_bot20 ladder_bot21 vss bias_rung
XRL_bot22 ladder_bot21 ladder_bot22 vss bias_rung
XRL_bot23 ladder_bot22 ladder_bot23 vss bias_rung
XRL_bot24 ladder_bot23 ladder_bot24 vss bias_rung
XRL_bot25 ladder_bot24 ladder_bot25 vss bias_rung
XRL_bot26 ladder_bot25 ladder_bot26 vss bias_rung
XRL_bot27 ladder_bot26 ladder_bot27 vss bias_rung
XRL_bot28 ladder_bot27 ladder_bot28 vss bias_rung
XRL_bot29 ladder_bot28 ladder_bot29 vss bias_rung
XRL_bot30 ladder_bot29 ladder_bot30 vss bias_rung
XRL_bot31 ladder_bot30 ladder_bot31 vss bias_rung
XRL_bot32 ladder_bot31 ladder_bot32 vss bias_rung
XRL_bot33 ladder_bot32 ladder_bot33 vss bias_rung
XRL_bot34 ladder_bot33 vss vss bias_rung
* The switch sits at the top, so a cut ladder rests at vss with every element at zero
* bias. Cut at the bottom, it floated at vdd and the operating point failed at slow_cold.
XMLAD ladder_on sensor_en_b vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u  ; about 1 kOhm on, pA off

* WIRE LOADS
XW_gate_n gate_n vss cparasitic c=20f
XW_gate_p gate_p vss cparasitic c=10f
XW_vcas vcas vss cparasitic c=10f
XW_core_s core_s vss cparasitic c=5f
XW_mirror_d mirror_d vss cparasitic c=3f
XW_kick kick vss cparasitic c=3f
XW_fixed_n fixed_n vss cparasitic c=10f
XW_vcasf vcasf vss cparasitic c=5f
XW_ibias1_sum ibias1_sum vss cparasitic c=10f
XW_irep_sum irep_sum vss cparasitic c=10f
XW_ibias1 ibias1 vss cparasitic c=10f
XW_irep irep vss cparasitic c=10f
XW_ibias2 ibias2 vss cparasitic c=5f
XW_ibuf ibuf vss cparasitic c=5f
XW_vref2 vref2 vss cparasitic c=10f
XW_vstepp vstepp vss cparasitic c=10f
XW_vstepn vstepn vss cparasitic c=10f
XW_vmid vmid vss cparasitic c=10f
XW_vreset vreset vss cparasitic c=10f

.ends bias

.subckt sensor_inverter a y vdd vss
XM1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; logic, minimum length
XM2 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sensor_inverter

.subckt sensor_nor a b y vdd vss
XM1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; logic, two in series
XM2 y b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sensor_nor

.subckt sensor vdd vss vstepp vstepn vreset vmid irep int_rst cmp_clk sensor_en cmp_out

* INPUT DIVIDER
* The replica sees a quarter of the ladder step. At larger steps its output current ran into
* the fold's standing current (twice one cascode branch), so the ramp stopped following
* Gm*dV and the trip point moved with the supply.
XRD1 vstepp step_1 vss rppd w=0.5u l=128u  ; 66 kOhm, eight across the 26.6 kOhm ladder step
XRD2 step_1 step_2 vss rppd w=0.5u l=128u
XRD3 step_2 quarter_p vss rppd w=0.5u l=128u
XRD4 quarter_p step_mid vss rppd w=0.5u l=128u
XRD5 step_mid quarter_n vss rppd w=0.5u l=128u
XRD6 quarter_n step_6 vss rppd w=0.5u l=128u
XRD7 step_6 step_7 vss rppd w=0.5u l=128u
XRD8 step_7 vstepn vss rppd w=0.5u l=128u

* REPLICA OTA
Xota vdd vss quarter_p quarter_n integ irep ota_fc
* With the sensor off, the bias pin is tied to vdd, so no node of the replica is left to
* leakage alone. A floating replica stopped the operating point at slow_cold.
XMOFF irep sensor_en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; on while sensor_en is low

* C_S, 10 UNITS OF 250 FF
XCS1 integ vss cap_cmim w=12.91u l=12.91u
XCS2 integ vss cap_cmim w=12.91u l=12.91u
XCS3 integ vss cap_cmim w=12.91u l=12.91u
XCS4 integ vss cap_cmim w=12.91u l=12.91u
XCS5 integ vss cap_cmim w=12.91u l=12.91u
XCS6 integ vss cap_cmim w=12.91u l=12.91u
XCS7 integ vss cap_cmim w=12.91u l=12.91u
XCS8 integ vss cap_cmim w=12.91u l=12.91u
XCS9 integ vss cap_cmim w=12.91u l=12.91u
XCS10 integ vss cap_cmim w=12.91u l=12.91u

* VMID HOLD, SAME 10 UNITS
* Equal capacitance on both comparator inputs makes the kickback at the cmp_clk edge common
* mode. The hold sits behind 530 kOhm, because the 265 kOhm ladder tap alone recharged it
* during the decision and put 0.8 mV of error on the trip level. The resistors' own
* capacitance and XCHT match the integrator's extra load (OTA output, reset switch, wiring).
* Recheck with bench/dev/sensor_kickback.sp whenever ota_fc's output stage changes.
XRH1 vmid hold_1 vss rppd w=0.5u l=256u  ; 133 kOhm, four give a 2 us hold time constant
XRH2 hold_1 hold_2 vss rppd w=0.5u l=256u
XRH3 hold_2 hold_3 vss rppd w=0.5u l=256u
XRH4 hold_3 vmid_hold vss rppd w=0.5u l=256u
XCH1 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH2 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH3 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH4 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH5 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH6 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH7 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH8 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH9 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCH10 vmid_hold vss cap_cmim w=12.91u l=12.91u
XCHT vmid_hold vss cap_cmim w=2.55u l=2.55u  ; 10 fF, the rest of the integrator's extra load

* RESET SWITCH
* Two in series, so the off switch leaks little at fast_hot. Each is 0.5 um2, so the charge
* injected at the falling int_rst is well under 1 mV on C_S.
XMR1 rmid int_rst vreset vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; on resistance near 10 kOhm
XMR2 integ int_rst rmid vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMPARATOR AND SR LATCH
* Each comparator output drives one inverter, which is low on both sides during precharge, so
* the comparator sees the same load whatever the latch holds. A NAND latch straight on outp and
* outn loaded them by its held state and gave 3 to 6 mV of hysteresis, enough to move the
* search by a code with the previous trial's result.
Xcmp vdd vss integ vmid_hold cmp_clk sensor_en outp outn strongarm
Xbufn outn set vdd vss sensor_inverter
Xbufp outp reset vdd vss sensor_inverter

* outn falls when integ is above vmid, which sets cmp_out.
Xset set cmp_out cmp_outb vdd vss sensor_nor
Xreset reset cmp_outb cmp_out vdd vss sensor_nor

* WIRE LOADS
XW_integ integ vss cparasitic c=10f
XW_rmid rmid vss cparasitic c=2f
XW_cmp_out cmp_out vss cparasitic c=3f
XW_cmp_outb cmp_outb vss cparasitic c=3f
XW_set set vss cparasitic c=2f
XW_reset reset vss cparasitic c=2f
XW_quarter_p quarter_p vss cparasitic c=5f
XW_quarter_n quarter_n vss cparasitic c=5f
.ends sensor

* Channel hookup shared by the transient benches: supply, reference, clock,
* power-on reset, electrode, ADC load and the calibration logic.

.param tclk = {1/32768}
.param tedge = 20n
.param duty = 0.5
.param tclk_start = 20u
.param clk_cycles = 40
.param trst = {tclk_start + 2.5*tclk}
.param acmode = 0
.param code_ac = 8
.param ain = 0
.param fin = 20
.param tin = 1m
.param ac_in = 1
.param ac_vdd = 0
.param ramp_us = 0

* SUPPLY AND REFERENCE
* ramp_us > 0 starts the transient from a supply ramp instead of the operating point.
.if (ramp_us > 0)
vdd vdd 0 dc {vdd} ac {ac_vdd} pwl(0 0 {ramp_us*1u} {vdd})
vref_source vref_s 0 dc {vdd/2} pwl(0 0 {ramp_us*1u} {vdd/2})
.else
vdd vdd 0 dc {vdd} ac {ac_vdd}
vref_source vref_s 0 {vdd/2}
.endif
rvref vref_s vref 2k

* ELECTRODE
* Series model of the electrode. The 1 TOhm path stands for its faradaic
* leakage and gives the coupling node its operating point.
vin el 0 dc 0 ac {ac_in} sin(0 {ain} {fin} {tin})
relectrode el el_a 5k
celectrode el_a in 100n
rfaradaic in 0 1T

* ADC SAMPLING CAPACITOR
cadc out 0 2p

* CLOCK AND RESET
* A burst of clk_cycles, then held low, so the tone that follows keeps long steps.
vclk_source clk_s 0 pulse(0 {vdd} {tclk_start} {tedge} {tedge} {duty*tclk - tedge} {tclk} {clk_cycles})
rclk clk_s clk 1k
cclk clk 0 50f
vrst_source rst_s 0 pwl(0 0 {trst} 0 {trst + tedge} {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 50f

* CALIBRATION LOGIC
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
* In an .ac or .noise after the transient the logic would restart from reset,
* so acmode 1 puts the latched state on the same inverter inputs.
.if (acmode == 0)
.model to_digital adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)
* The undefined level of each line is its reset level, so the operating point
* already holds the reset state and nothing switches at the first step.
.model to_analog_high dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=2n t_fall=2n)
.model to_analog_low dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model cal_logic d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so"
abridge_in [cmp_out_n rst_n clk] [d_cmp_out_n d_rst_n d_clk] to_digital
alogic [d_cmp_out_n d_rst_n d_clk] [d_done_n d_sensor_en_n d_cmp_clk_n d_int_rst_n d_code3_n d_code2_n d_code1_n d_code0_n] cal_logic
abridge_high [d_done_n d_cmp_clk_n d_code2_n d_code1_n d_code0_n] [done_n cmp_clk_n code2_n code1_n code0_n] to_analog_high
abridge_low [d_sensor_en_n d_int_rst_n d_code3_n] [sensor_en_n int_rst_n code3_n] to_analog_low
.else
vdone_n done_n 0 0
vsensor_en_n sensor_en_n 0 {vdd}
vcmp_clk_n cmp_clk_n 0 {vdd}
vint_rst_n int_rst_n 0 0
vcode3_n code3_n 0 {vdd*(1 - code_bit(code_ac, 8))}
vcode2_n code2_n 0 {vdd*(1 - code_bit(code_ac, 4))}
vcode1_n code1_n 0 {vdd*(1 - code_bit(code_ac, 2))}
vcode0_n code0_n 0 {vdd*(1 - code_bit(code_ac, 1))}
.endif

* LOGIC INTERFACE
xinv_done done done_n vdd 0 sg13g2_inv_1
xinv_sensor_en sensor_en sensor_en_n vdd 0 sg13g2_inv_1
xinv_cmp_clk cmp_clk cmp_clk_n vdd 0 sg13g2_inv_1
xinv_int_rst int_rst int_rst_n vdd 0 sg13g2_inv_1
xinv_code3 code3 code3_n vdd 0 sg13g2_inv_1
xinv_code2 code2 code2_n vdd 0 sg13g2_inv_1
xinv_code1 code1 code1_n vdd 0 sg13g2_inv_1
xinv_code0 code0 code0_n vdd 0 sg13g2_inv_1
xinv_cmp_out cmp_out_n cmp_out vdd 0 sg13g2_inv_1

* CHANNEL
xchannel vdd 0 vref in out code3 code2 code1 code0 sensor_en int_rst cmp_clk cmp_out channel

.subckt channel vdd vss vref in out code3 code2 code1 code0 sensor_en int_rst cmp_clk cmp_out

* BIAS AND REFERENCES
xbias vdd vss vref code3 code2 code1 code0 sensor_en ibias1 irep ibias2 ibuf vref2 vstepp vstepn vreset vmid bias

* SIGNAL PATH
xstage1 vdd vss vref in out1 ibias1 stage1
xstage2 vdd vss vref2 out1 out2 ibias2 stage2
xbuffer vdd vss out2 out ibuf buffer

* CALIBRATION SENSOR
xsensor vdd vss vstepp vstepn vreset vmid irep int_rst cmp_clk sensor_en cmp_out sensor

* WIRE LOADS
* Bias lines run the length of the channel, about 300 um each.
xw1 ibias1 vss cparasitic c=30f
xw2 irep vss cparasitic c=30f
xw3 ibias2 vss cparasitic c=20f
xw4 ibuf vss cparasitic c=20f
xw5 vref2 vss cparasitic c=20f
xw6 out1 vss cparasitic c=15f
xw7 out2 vss cparasitic c=15f
xw8 vstepp vss cparasitic c=20f
xw9 vstepn vss cparasitic c=20f
xw10 vreset vss cparasitic c=20f
xw11 vmid vss cparasitic c=20f

.ends

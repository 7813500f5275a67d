settling after calibration: time from reset release until out stays within 1 mV of its final level
.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

.options method=gear

.control
set num_threads=1
save v(vdd) v(out) v(rst_n) v(code3) v(code2) v(code1) v(code0) v(xchannel.out1) v(xchannel.out2)

* CALIBRATION AND THE SLOW TAIL
* The clock burst ends with the search, so the steps can grow to 5 ms afterwards.
tran 1u 30 0 5m
let vhalf = v(vdd)[0]/2
meas tran t_release when v(rst_n)=vhalf rise=1
let last = length(time) - 1
let code = 8*(v(code3)[last] gt vhalf) + 4*(v(code2)[last] gt vhalf) + 2*(v(code1)[last] gt vhalf) + (v(code0)[last] gt vhalf)
echo "code = $&code"
echo "t_release = $&t_release"
wrdata settle.dat v(out) v(xchannel.out1) v(xchannel.out2)

* FINAL LEVEL
* The operating point at the latched code is where the transient is headed.
optran 1 1 1 0 0 0
set code_latched = $&code
alterparam acmode = 1
alterparam code_ac = $code_latched
reset
op
let out_final = v(out)
let out1_final = v(xchannel.out1)
let out2_final = v(xchannel.out2)
echo "out_final = $&out_final"
echo "out1_final = $&out1_final"
echo "out2_final = $&out2_final"
.endc
.end

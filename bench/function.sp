* alacortexamp function: power-up calibration, then a 20 Hz, 1 mV tone through the electrode

.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

.param ain = 1m
.param fin = 20
.param tin = 1m

* Gear integration, since trapezoidal rings on the bias lines. The default reltol of 1e-3
* stands: at 1e-4 the operating point of stage 1's servo is found only by chance.
.options method=gear

.control
set num_threads=1
save v(vdd) v(vref) v(out) v(el) v(done) v(code3) v(code2) v(code1) v(code0) i(vdd) i(vref_source)
save v(xchannel.out1) v(xchannel.out2) v(xchannel.vref2)

tran 1u 151m 0 20u
wrdata tone.dat v(out) v(el)
* Each stage about its reference, for `python3 -m alacortexamp.measure stages` (outside CI)
wrdata stages.dat v(xchannel.out1) v(vref) v(xchannel.out2) v(xchannel.vref2)

* STATE AT THE END OF THE TONE
let vhalf = v(vdd)[0]/2
let last = length(time) - 1
let code = 8*(v(code3)[last] gt vhalf) + 4*(v(code2)[last] gt vhalf) + 2*(v(code1)[last] gt vhalf) + (v(code0)[last] gt vhalf)
let done_end = v(done)[last] gt vhalf
echo "code = $&code"
echo "done = $&done_end"

* POWER OVER THE LAST PERIOD
meas tran idd avg i(vdd) from=101m to=151m
meas tran iref avg i(vref_source) from=101m to=151m
let power_uw = -1e6*(idd*v(vdd)[0] + iref*v(vref)[last])
echo "power_uw = $&power_uw"
.endc
.end

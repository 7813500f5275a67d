* alacortexamp thd: power-up calibration, then a 100 Hz, 1 mV peak tone through the electrode

.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

.param ain = 1m
.param fin = 100
.param tin = 1m

* Gear integration, since trapezoidal rings on the bias lines. The default reltol of 1e-3
* stands: at 1e-4 the operating point of stage 1's servo is found only by chance.
.options method=gear

.control
set num_threads=1
save v(out) v(el)

tran 1u 61m 0 5u
wrdata tone.dat v(out) v(el)
.endc
.end

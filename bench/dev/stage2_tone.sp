stage 2 alone with a 20 Hz tone at the level of a 1 mV channel input, loaded by the buffer
.include $ROOT/ip/stage2.spice
.options method=gear
.param ib2=20n amp=0.09

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref2 vref2 0 {0.3*vdd}
ib2 ibias2 0 {ib2}
ibuf ibuf 0 100n

* STAGE 1 OUTPUT AT VREF WITH THE TONE
vin in 0 dc {0.5*vdd} sin({0.5*vdd} {amp} 20 0 0 0)

* DEVICE UNDER TEST AND LOAD
xdut vdd 0 vref2 in out ibias2 stage2
xbuf vdd 0 out bout ibuf buffer
xadc bout 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
optran 1 1 1 0 0 0
save v(in) v(out) v(vref2) v(xdut.sum) v(xdut.xota.rep) v(xdut.xota.gate)
tran 20u 250m 0 50u
wrdata stages.dat v(in) v(out) v(vref2)
wrdata nodes.dat v(xdut.sum) v(xdut.xota.rep) v(xdut.xota.gate)
.endc
.end

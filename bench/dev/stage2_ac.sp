stage 2 closed-loop response, loaded by the buffer and the ADC capacitance
.include $ROOT/ip/stage2.spice
.options method=gear reltol=1e-4
.param ib2=20n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref2 vref2 0 {0.3*vdd}
ib2 ibias2 0 {ib2}
ibuf ibuf 0 100n

* STAGE 1 OUTPUT AT VREF
vin in 0 dc {0.5*vdd} ac 1

* DEVICE UNDER TEST AND LOAD
xdut vdd 0 vref2 in out ibias2 stage2
xbuf vdd 0 out bout ibuf buffer
xadc bout 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save all @n.xdut.xfb.xpr.xe1.nsg13_lv_pmos[ids] @n.xdut.xota.xm2.nsg13_lv_pmos[igs] @n.xdut.xota.xm2.nsg13_lv_pmos[igd] @n.xdut.xota.xm2.nsg13_lv_pmos[igb]
op
let ig = @n.xdut.xota.xm2.nsg13_lv_pmos[igs] + @n.xdut.xota.xm2.nsg13_lv_pmos[igd] + @n.xdut.xota.xm2.nsg13_lv_pmos[igb]
let ipr = @n.xdut.xfb.xpr.xe1.nsg13_lv_pmos[ids]
let ig_pa = 1e12*ig
let ipr_pa = 1e12*ipr
let out_dc = v(out)
let sum_dc = v(xdut.sum)
let vref2_dc = v(vref2)
let bout_dc = v(bout)
echo "out_dc = $&out_dc"
echo "sum_dc = $&sum_dc"
echo "vref2_dc = $&vref2_dc"
echo "buffer_out_dc = $&bout_dc"
echo "gate_current_pa = $&ig_pa"
echo "pseudores_pa = $&ipr_pa"
let drop_mv = 1000*(vref2_dc - out_dc)
echo "drop_mv = $&drop_mv"
ac dec 20 0.001 10meg
wrdata ac.dat v(out)
meas ac gain_db find vdb(out) at=100
meas ac peak_db max vdb(out)
let level = peak_db - 3.0103
meas ac fh_hz when vdb(out)=level fall=last
meas ac fl_hz when vdb(out)=level rise=1
.endc
.end

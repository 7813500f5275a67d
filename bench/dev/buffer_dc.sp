buffer level, gain and headroom into the ADC capacitance
.options method=gear reltol=1e-4

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ibuf ibuf 0 100n
vin in 0 dc {0.3*vdd} ac 1

* DEVICE UNDER TEST AND LOAD
xdut vdd 0 in out ibuf buffer
xadc out 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save v(out) v(in) v(vdd) @n.xdut.xps.nsg13_lv_pmos[ids] @n.xdut.xps.nsg13_lv_pmos[vdss] @n.xdut.xps.nsg13_lv_pmos[vds] @n.xdut.xsf.nsg13_lv_pmos[vdss] @n.xdut.xsf.nsg13_lv_pmos[vds]
op
let shift = v(out) - v(in)
let isrc = 1e6*abs(@n.xdut.xps.nsg13_lv_pmos[ids])
let supply = v(vdd)
let vtop = 0.3*supply + 0.2
let vbottom = 0.3*supply - 0.2
set vtop = "$&vtop"
set vbottom = "$&vbottom"
echo "level_shift_v = $&shift"
echo "source_ua = $&isrc"
ac dec 10 1 100meg
meas ac gain_db find vdb(out) at=100
meas ac f3db_hz when vdb(out)=-3 fall=1

* POSITIVE PEAK
alter vin dc = $vtop
op
let margin = abs(@n.xdut.xps.nsg13_lv_pmos[vds]) - abs(@n.xdut.xps.nsg13_lv_pmos[vdss])
let isrc_top = 1e6*abs(@n.xdut.xps.nsg13_lv_pmos[ids])
let top = v(out)
echo "out_top_v = $&top"
echo "source_margin_v = $&margin"
echo "source_top_ua = $&isrc_top"

* NEGATIVE PEAK
alter vin dc = $vbottom
op
let sf_margin = abs(@n.xdut.xsf.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsf.nsg13_lv_pmos[vdss])
echo "follower_margin_v = $&sf_margin"
.endc
.end

stage 1 operating point: input gate current and pseudo-resistor current
.include $ROOT/ip/stage1.spice
.options method=gear reltol=1e-4
.param ib=120n
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 dc {vdd/2}
ibias ibias 0 {ib}
xs vdd 0 vref in out ibias stage1
cload out 0 2p

.control
set num_threads=1
save all @n.xs.xota.xmn1.nsg13_lv_pmos[igs] @n.xs.xota.xmn1.nsg13_lv_pmos[igd] @n.xs.xota.xmn1.nsg13_lv_pmos[igb] @n.xs.xfb.xpr.xe1.nsg13_lv_pmos[ids]
op
let ig_pa = 1e12*(@n.xs.xota.xmn1.nsg13_lv_pmos[igs] + @n.xs.xota.xmn1.nsg13_lv_pmos[igd] + @n.xs.xota.xmn1.nsg13_lv_pmos[igb])
let pseudores_pa = 1e12*@n.xs.xfb.xpr.xe1.nsg13_lv_pmos[ids]
let offset_mv = 1000*(v(out) - v(xs.sum))
echo "input_gate_current_pa = $&ig_pa"
echo "pseudores_pa = $&pseudores_pa"
echo "out_offset_mv = $&offset_mv"
.endc
.end

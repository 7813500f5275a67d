stage 1 operating point: input gate current, DC path and pseudo-resistor currents
.include $ROOT/ip/stage1.spice
.options method=gear reltol=1e-4
.param ib=120n
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 dc {vdd/2}
ibias ibias 0 {ib}
xs vdd 0 vref in out ibias stage1
cload out 0 4.5p

.control
set num_threads=1
optran 1 1 1 0 0 0
save all @n.xs.xota.xmn1.nsg13_lv_pmos[igs] @n.xs.xota.xmn1.nsg13_lv_pmos[igd] @n.xs.xota.xmn1.nsg13_lv_pmos[igb] @n.xs.xfb.xpr.xe1.nsg13_lv_pmos[ids] @n.xs.xfb.xdc.xsk.nsg13_lv_nmos[ids]
op
let ig_pa = 1e12*(@n.xs.xota.xmn1.nsg13_lv_pmos[igs] + @n.xs.xota.xmn1.nsg13_lv_pmos[igd] + @n.xs.xota.xmn1.nsg13_lv_pmos[igb])
let pseudores_pa = 1e12*@n.xs.xfb.xpr.xe1.nsg13_lv_pmos[ids] @n.xs.xfb.xdc.xsk.nsg13_lv_nmos[ids]
let dcpath_pa = 1e12*@n.xs.xfb.xdc.xsk.nsg13_lv_nmos[ids]
let offset_mv = 1000*(v(out) - v(vref))
let sink_gate = v(xs.xfb.xdc.gate)
let integ_mv = 1000*(v(xs.xfb.xdc.integ) - v(vref))
let fold_l = v(xs.xota.foldl)
let fold_r = v(xs.xota.foldr)
let tail = v(xs.xota.tail)
let sink_source = v(xs.xfb.xdc.source)
echo "input_gate_current_pa = $&ig_pa"
echo "dcpath_pa = $&dcpath_pa"
echo "pseudores_pa = $&pseudores_pa"
echo "out_offset_mv = $&offset_mv"
echo "sink_gate = $&sink_gate"
echo "integ_mv = $&integ_mv"
echo "fold_l = $&fold_l"
echo "fold_r = $&fold_r"
echo "tail = $&tail"
echo "sink_source = $&sink_source"
.endc
.end

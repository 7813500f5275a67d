stage 2 summing node current against the pseudo-resistor drop
.include $ROOT/ip/stage2.spice
.options method=gear reltol=1e-4
.param ib2=20n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref2 vref2 0 {0.3*vdd}
ib2 ibias2 0 {ib2}
vin in 0 {0.3*vdd}

* SUMMING NODE HELD AT VREF2, OUTPUT SWEPT
vsum sum 0 {0.3*vdd}
vout out 0 {0.3*vdd}
xota vdd 0 vref2 sum out ibias2 ota5t
xfb vdd 0 vref2 in sum out ibias2 stage2_feedback

.control
set num_threads=1
save all @n.xota.xm2.nsg13_lv_pmos[ige] @n.xota.xk.nsg13_lv_pmos[ige] @n.xota.xkv.nsg13_lv_pmos[ige] @n.xota.xm2.nsg13_lv_pmos[vgs]
op

* DEVICES ON THE SUMMING NODE
print @n.xota.xm2.nsg13_lv_pmos[vgs] @n.xota.xm2.nsg13_lv_pmos[vds] @n.xota.xm2.nsg13_lv_pmos[ids] @n.xota.xm2.nsg13_lv_pmos[igs] @n.xota.xm2.nsg13_lv_pmos[igd] @n.xota.xm2.nsg13_lv_pmos[igcs] @n.xota.xm2.nsg13_lv_pmos[igcd] @n.xota.xm2.nsg13_lv_pmos[igb] @n.xota.xm2.nsg13_lv_pmos[ijs] @n.xota.xm2.nsg13_lv_pmos[ijd]
print @n.xfb.xpr.xe1.nsg13_lv_pmos[vgs] @n.xfb.xpr.xe1.nsg13_lv_pmos[vds] @n.xfb.xpr.xe1.nsg13_lv_pmos[ids] @n.xfb.xpr.xe1.nsg13_lv_pmos[igs] @n.xfb.xpr.xe1.nsg13_lv_pmos[igd] @n.xfb.xpr.xe1.nsg13_lv_pmos[igcs] @n.xfb.xpr.xe1.nsg13_lv_pmos[igcd] @n.xfb.xpr.xe1.nsg13_lv_pmos[igb] @n.xfb.xpr.xe1.nsg13_lv_pmos[ijs] @n.xfb.xpr.xe1.nsg13_lv_pmos[ijd]
print @n.xfb.xpr.xe2.nsg13_lv_pmos[vgs] @n.xfb.xpr.xe2.nsg13_lv_pmos[vds] @n.xfb.xpr.xe2.nsg13_lv_pmos[ids] @n.xfb.xpr.xe2.nsg13_lv_pmos[igs] @n.xfb.xpr.xe2.nsg13_lv_pmos[igd] @n.xfb.xpr.xe2.nsg13_lv_pmos[igcs] @n.xfb.xpr.xe2.nsg13_lv_pmos[igcd] @n.xfb.xpr.xe2.nsg13_lv_pmos[igb] @n.xfb.xpr.xe2.nsg13_lv_pmos[ijs] @n.xfb.xpr.xe2.nsg13_lv_pmos[ijd]
let ig_pa = -1e12*@n.xota.xm2.nsg13_lv_pmos[ige]
let isum_pa = 1e12*i(vsum)
echo "input_gate_pa = $&ig_pa"

* RETURN DEVICES, CURRENT OUT OF THE SUMMING NODE
let ik_pa = 1e12*@n.xota.xk.nsg13_lv_pmos[ige]
let ikv_pa = 1e12*@n.xota.xkv.nsg13_lv_pmos[ige]
let vsg2 = @n.xota.xm2.nsg13_lv_pmos[vgs]
let vk = v(xota.vk)
echo "return_gate_pa = $&ik_pa"
echo "return_vss_gate_pa = $&ikv_pa"
echo "input_vsg = $&vsg2"
echo "vk = $&vk"
echo "sum_current_at_zero_drop_pa = $&isum_pa"

* DROP AT WHICH THE SUMMING NODE CARRIES NO NET CURRENT
let vlo = v(sum) - 0.3
let vhi = v(sum) + 0.3
let vmid = v(sum)
set vmid_level = "$&vmid"
dc vout $&vlo $&vhi 0.5m
let isum = i(vsum)
let g = deriv(isum)
meas dc g0 find g at=$vmid_level

* CURRENT THE PSEUDO-RESISTOR CARRIES AT 15 MV EITHER WAY
let vplus = $vmid_level + 0.015
let vminus = $vmid_level - 0.015
meas dc iplus find isum at=$&vplus
meas dc iminus find isum at=$&vminus
meas dc imid find isum at=$vmid_level
let window_up_pa = 1e12*(iplus - imid)
let window_down_pa = 1e12*(iminus - imid)
echo "window_up_pa = $&window_up_pa"
echo "window_down_pa = $&window_down_pa"
* vzero stays negative when the drop is beyond the sweep
let vzero = -1
meas dc vzero when isum=0
let r0_gohm = 1e-9/abs(g0)
echo "r0_gohm = $&r0_gohm"
if vzero < 0
  echo "drop_beyond_sweep = 1"
else
  meas dc gdrop find g at=$&vzero
  let drop_mv = 1000*($vmid_level - vzero)
  let r_gohm = 1e-9/abs(gdrop)
  * fL2 against the nominal 2 pF of C2b
  let fl2_hz = abs(gdrop)/(2*3.14159265*2e-12)
  echo "drop_mv = $&drop_mv"
  echo "r_at_drop_gohm = $&r_gohm"
  echo "fl2_hz = $&fl2_hz"
end
.endc
.end

bias block dev bench
.options method=gear reltol=1e-4
.param tr=10u
vsup vdd 0 pwl 0 0 {tr} {vdd}
vload vddl 0 pwl 0 0 {tr} {vdd}
eref vref_src 0 vdd 0 0.5
rref vref_src vref 100k

* code and enable, through 10k
* 0-200u code 0, 200-300u code 8, 300-400u code 15, 400-500u code 8 sensor_en low
ec3 c3s 0 vdd 0 1
vc3 c3s c3a pwl 0 {vdd} 200u {vdd} 200.01u 0 
rc3 c3a code3 10k
vc0 c0 0 pwl 0 0 300u 0 300.01u {vdd} 400u {vdd} 400.01u 0
rc0 c0 code0 10k
vc1 c1 0 pwl 0 0 300u 0 300.01u {vdd} 400u {vdd} 400.01u 0
rc1 c1 code1 10k
vc2 c2 0 pwl 0 0 300u 0 300.01u {vdd} 400u {vdd} 400.01u 0
rc2 c2 code2 10k
vc3b c3b 0 pwl 0 0 200u 0 200.01u {vdd}
rc3b c3b code3 10k
ven en 0 pwl 0 0 {tr} {vdd} 400u {vdd} 400.01u 0
ren en sensor_en 10k

xdut vdd 0 vref code3 code2 code1 code0 sensor_en ibias1 irep ibias2 ibuf vref2 vstepp vstepn vreset vmid bias

* loads
vm1 vddl l1 0
xl1 ibias1 ibias1 l1 l1 sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm2 vddl l2 0
xl2 irep irep l2 l2 sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm3 vddl l3 0
xl3 ibias2 ibias2 l3 l3 sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm4 vddl l4 0
xl4 ibuf ibuf l4 l4 sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate current of one DAC unit
vgg gg 0 0.25
vdg dg 0 0.75
xgl dg gg 0 0 sg13_lv_nmos w=0.7u l=100u as=0.238p ad=0.238p ps=2.08u pd=2.08u

.control
set num_threads=1
save vdd vref vref2 vstepp vstepn vreset vmid ibias1 irep xdut.kick xdut.gate_n xdut.gate_p xdut.vcas vm1#branch vm2#branch vm3#branch vm4#branch vsup#branch vref_src vgg#branch
tran 0.2u 500u 0 1u
meas tran i1_c0 avg vm1#branch from=190u to=199u
meas tran ir_c0 avg vm2#branch from=190u to=199u
meas tran i1_c8 avg vm1#branch from=290u to=299u
meas tran ir_c8 avg vm2#branch from=290u to=299u
meas tran i1_c15 avg vm1#branch from=390u to=399u
meas tran ir_c15 avg vm2#branch from=390u to=399u
meas tran ir_off avg vm2#branch from=490u to=499u
meas tran i1_c8b avg vm1#branch from=490u to=499u
meas tran ib2 avg vm3#branch from=490u to=499u
meas tran ibf avg vm4#branch from=490u to=499u
meas tran isup_on avg vsup#branch from=290u to=299u
meas tran isup_off avg vsup#branch from=490u to=499u
meas tran v_vref avg vref from=290u to=299u
meas tran v_vref2 avg vref2 from=290u to=299u
meas tran v_stepp avg vstepp from=290u to=299u
meas tran v_stepn avg vstepn from=290u to=299u
meas tran v_mid avg vmid from=290u to=299u
meas tran v_reset avg vreset from=290u to=299u
meas tran v_kick avg xdut.kick from=490u to=499u
meas tran v_gp avg xdut.gate_p from=490u to=499u
meas tran v_gn avg xdut.gate_n from=490u to=499u
meas tran v_ref avg xdut.vcas from=490u to=499u
meas tran v_ib1 avg ibias1 from=290u to=299u
let iu_na = (i1_c15 - i1_c0)/15*1e9
echo "iu_na = $&iu_na"
let x = i1_c0*1e9
echo "ibias1_c0_na = $&x"
let x = ir_c0*1e9
echo "irep_c0_na = $&x"
let x = i1_c8*1e9
echo "ibias1_c8_na = $&x"
let x = ir_c8*1e9
echo "irep_c8_na = $&x"
let x = i1_c15*1e9
echo "ibias1_c15_na = $&x"
let x = ir_c15*1e9
echo "irep_c15_na = $&x"
let x = (ir_c8/i1_c8-1)*100
echo "rep_mismatch_pct = $&x"
let x = ir_off*1e12
echo "irep_off_pa = $&x"
let x = i1_c8b*1e9
echo "ibias1_c8_en0_na = $&x"
let x = ib2*1e9
echo "ibias2_na = $&x"
let x = ibf*1e9
echo "ibuf_na = $&x"
let x = v_vref2/v_vref
echo "vref2_ratio = $&x"
echo "vref2 = $&v_vref2"
echo "vstepp = $&v_stepp"
echo "vmid = $&v_mid"
echo "vstepn = $&v_stepn"
echo "vreset = $&v_reset"
let x = (v_stepp-v_stepn)*1000
echo "dv_mv = $&x"
let x = (v_mid-v_reset)/(v_stepp-v_stepn)
echo "vth_over_dv = $&x"
let x = (isup_on-isup_off)*1e6
echo "ladder_ua_approx = $&x"
let x = -isup_off*1e9
echo "bias_supply_na = $&x"
let x = -isup_off*v(vdd)[length(vdd)-1]*1e6
echo "bias_power_uw = $&x"
echo "kick = $&v_kick"
echo "gate_p = $&v_gp"
echo "gate_n = $&v_gn"
echo "vcas = $&v_ref"
echo "v_ibias1 = $&v_ib1"
let x = i(vgg)[0]*1e12
echo "unit_gate_pa = $&x"
.endc
.end

bias start-up with a supply ramp
.param ramp_us=10
.param dip_us=0
.param hold_us=300
.param tdip_us={ramp_us+hold_us}
.param tstop_us={dip_us > 0 ? tdip_us+1+dip_us+ramp_us+300 : ramp_us+300}
.param nseg=17

* Trapezoidal integration rang point to point on ibias1 at slow_cold.
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* With dip_us set, the running bias loses its supply (1 us fall, dip_us at 0 V) and the
* supply comes back on the same ramp, and settling is timed from the second 90% point.
.if (dip_us > 0)
vsup vdd 0 pwl 0 0 {ramp_us*1u} {vdd} {tdip_us*1u} {vdd} {(tdip_us+1)*1u} 0
+ {(tdip_us+1+dip_us)*1u} 0 {(tdip_us+1+dip_us+ramp_us)*1u} {vdd}
.else
vsup vdd 0 pwl 0 0 {ramp_us*1u} {vdd}
.endif
eref vref_src 0 vdd 0 0.5
rref vref_src vref 100k

* CODE 8 AND SENSOR_EN LOW
rc3 vdd code3 10k
rc2 0 code2 10k
rc1 0 code1 10k
rc0 0 code0 10k
ren 0 sensor_en 10k

xbias vdd 0 vref code3 code2 code1 code0 sensor_en ibias1 irep ibias2 ibuf vref2 vstepp vstepn vreset vmid bias

* LOADS
vm1 vdd load1 0
xl1 ibias1 ibias1 load1 load1 sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 irep irep vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 ibias2 ibias2 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CORE RESISTOR REPLICA
* The same 17 segments as the beta multiplier resistor, at about its own drop.
vr rtop 0 0.08
xr1 rtop rn1 0 bias_segment
xr2 rn1 rn2 0 bias_segment
xr3 rn2 rn3 0 bias_segment
xr4 rn3 rn4 0 bias_segment
xr5 rn4 rn5 0 bias_segment
xr6 rn5 rn6 0 bias_segment
xr7 rn6 rn7 0 bias_segment
xr8 rn7 rn8 0 bias_segment
xr9 rn8 rn9 0 bias_segment
xr10 rn9 rn10 0 bias_segment
xr11 rn10 rn11 0 bias_segment
xr12 rn11 rn12 0 bias_segment
xr13 rn12 rn13 0 bias_segment
xr14 rn13 rn14 0 bias_segment
xr15 rn14 rn15 0 bias_segment
xr16 rn15 rn16 0 bias_segment
xr17 rn16 0 0 bias_segment
btemp tcelsius 0 v=temper
vramp ramp_us 0 {ramp_us}
vdip dip_us 0 {dip_us}

.tran 0.1u {tstop_us*1u} 0 {0.5u + ramp_us*0.5n}

.control
set num_threads=1
save vdd vm1#branch vr#branch tcelsius ramp_us dip_us xbias.kick
run

* EXPECTED CURRENT
* I0 = n*UT*ln(8)/R, n = 1.255 from the weak-inversion slope of the core PMOS (well at source),
* and ibias1 at code 8 is 24 units over the 16-unit reference, so 1.5*I0.
let n = length(time)
let tk = tcelsius[n-1] + 273.15
let ut = 1.380649e-23*tk/1.602176634e-19
let r = -0.08/vr#branch[n-1]
let i_expected = 1.5*1.255*ut*ln(8)/r

* SETTLING
let ib = vm1#branch
let vfin = vdd[n-1]
if dip_us[0] gt 0
  meas tran t90 when v(vdd)=0.9*vfin rise=2
  meas tran t_back when v(vdd)=0.1*vfin rise=2
  meas tran kick_back find v(xbias.kick) at=t_back
  echo "kick_at_return_v = $&kick_back"
else
  meas tran t90 when v(vdd)=0.9*vfin rise=1
end
let tend = time[n-1]
let tfrom = tend - 10e-6
meas tran i_final avg vm1#branch from=$&tfrom to=$&tend
let k = n-1
let t_out = 0
while k gt 0
  if abs(ib[k]-i_final) gt 0.02*i_final
    let t_out = time[k]
    break
  end
  let k = k-1
end
let settle_us = (t_out - t90)*1e6
if settle_us lt 0
  let settle_us = 0
end
if abs(i_final/i_expected - 1) gt 0.1
  let settle_us = time[n-1]*1e6
end
let ibias1_final_na = i_final*1e9
let ibias1_expected_na = i_expected*1e9
let r_core_kohm = r/1e3
echo "settle_us = $&settle_us"
echo "ibias1_final_na = $&ibias1_final_na"
echo "ibias1_expected_na = $&ibias1_expected_na"
echo "r_core_kohm = $&r_core_kohm"
.endc
.end

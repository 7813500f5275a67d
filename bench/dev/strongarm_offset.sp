strongarm offset
.options method=gear reltol=1e-4
* inp ramps from -6 mV to +6 mV against inn over 48 us, decisions at 1 MHz
vsup vdd 0 {vdd}
vcm acm 0 {vdd/2}
vramp ainp 0 pwl 0 {vdd/2-6m} 48u {vdd/2+6m}
vck ack 0 pulse 0 {vdd} 0.5u 1n 1n 0.5u 1u
xsa vdd 0 ainp acm ack vdd aoutp aoutn strongarm
xl1 aoutp 0 cparasitic c=5f
xl2 aoutn 0 cparasitic c=5f
.control
set num_threads=1
save aoutp aoutn ack vsup#branch
tran 1n 48u 0 20n
meas tran t_trip when v(aoutn)=0.6 fall=1
let t_edge = floor(t_trip*1e6 - 0.5)*1e-6 + 0.5e-6
let offset_mv = (t_edge/48e-6*12e-3 - 6e-3)*1000
echo "offset_mv = $&offset_mv"
meas tran t_ck when v(ack)=0.6 rise=10
meas tran t_dec when v(aoutp)=0.6 fall=1 from=$&t_ck
let x = (t_dec - t_ck)*1e9
echo "decision_ns = $&x"
meas tran i_idle avg vsup#branch from=8.1u to=8.4u
let x = -i_idle*1e12
echo "idle_pa = $&x"
.endc
.end

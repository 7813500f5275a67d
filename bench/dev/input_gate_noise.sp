input device of the stage 1 OTA alone: net gate current and gate short-circuit noise
.options method=gear reltol=1e-4
.param id=48n vdrain=0.25 wellgate=0 fingers=6 wd=60u ld=10u
vdd vdd 0 {vdd}
vg g 0 {vdd/2}
vd d 0 {vdrain}
id_source vdd s {id}
ewell well 0 vol = '{wellgate}*v(g) + (1 - {wellgate})*v(s)'
xm d g s well sg13_lv_pmos w={wd} l={ld} ng={fingers} as={wd*0.34u} ad={wd*0.34u} ps={2*(wd + fingers*0.34u)} pd={2*(wd + fingers*0.34u)}

* GATE CURRENT AS A VOLTAGE
hout out 0 vg 1
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1

.control
set num_threads=1
op
let ig_pa = 1e12*i(vg)
let vsg = v(s) - v(g)
echo "ig_pa = $&ig_pa"
echo "vsg = $&vsg"
noise v(out) vdummy dec 10 10 100
setplot previous
let sq = mean(onoise_spectrum^2)
let ieq_pa = 1e12*sq/(2*1.602e-19)
echo "ieq_pa = $&ieq_pa"
.endc
.end

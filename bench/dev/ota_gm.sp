ota_fc transconductance with its output held at vref
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vr vref 0 {vdd/2}
Ib ibias 0 120n
Vo out vref 0
Vi inn vref dc 0 ac 1
XO vdd 0 vref inn out ibias ota_fc
.control
set num_threads=1
ac dec 10 1 1e6
let gm=mag(i(vo))
meas ac gm_1hz find gm at=1
meas ac f3_gm when gm=0.707*gm_1hz
echo "gm = $&gm_1hz"
.endc
.end

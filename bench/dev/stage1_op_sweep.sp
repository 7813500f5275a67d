stage 1 operating point over the bias current, transient fallback off
.include $ROOT/ip/stage1.spice
.options method=gear reltol=1e-4
.param ib=120n
vdd vdd 0 {vdd}
vref_source vref_s 0 {vdd/2}
rvref vref_s vref 2k

* ELECTRODE
vin el 0 0
relectrode el el_a 5k
celectrode el_a in 100n
rfaradaic in 0 1T

ibias ibias 0 {ib}
xs vdd 0 vref in out ibias stage1
cload out 0 4.5p

.control
set num_threads=1
* A zero optran step stops a failed operating point, as calibrate does.
optran 1 1 1 0 0 0
foreach current 70 80 90 100 110 120 130 140 150 160
alterparam ib = {$current*1e-9}
reset
op
let offset_mv = 1000*(v(out) - v(vref))
let integ_mv = 1000*(v(xs.xfb.xdc.integ) - v(vref))
echo "ib_$current offset_mv = $&offset_mv integ_mv = $&integ_mv"
destroy all
end
.endc
.end

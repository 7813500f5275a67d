* stage 1 alone: op, ac, noise
.include $ROOT/ip/stage1.spice
.options method=gear reltol=1e-4
.param ib=120n
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 dc {vdd/2} ac 1
ibias ibias 0 {ib}
xs1 vdd 0 vref in out ibias stage1
cload out 0 2p
.control
set num_threads=1
foreach i 80n 120n 155n
alterparam ib=$i
reset
op
let ig = 0
print v(out) v(xs1.sum) v(xs1.xfb.xpr.gate1) v(xs1.xfb.xpr.top2)
ac dec 20 0.01 100k
let g = vdb(out)
let gmax = vecmax(g)
meas ac gain20 find vdb(out) at=20
let lvl = gmax - 3
meas ac fl when vdb(out)=lvl rise=1
meas ac fh when vdb(out)=lvl fall=1
echo "ib=$i gmax=$&gmax gain20=$&gain20 fl=$&fl fh=$&fh"
end
.endc
.end

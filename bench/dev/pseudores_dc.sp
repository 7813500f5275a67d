* pseudo-resistor alone
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
va a 0 {vdd/2}
vmid bm 0 {vdd/2}
vbb b bm 0
ib vbp 0 120n
xd1 vbp vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpr a b ref vbp vdd 0 pseudores
.control
set num_threads=1
op
print v(vbp) v(xpr.gate1) v(xpr.gate2) v(xpr.mid1) v(xpr.top2) v(xpr.nref)
dc vbb -0.15 0.15 0.005
let ia = i(va)
meas dc i_m100 find ia at=-0.1
meas dc i_0 find ia at=0
meas dc i_p100 find ia at=0.1
let g = deriv(ia)
meas dc g0 find g at=0
let r0 = 1e-12/abs(g0)
echo "ia_at_-0.1 = $&i_m100  ia_at_0 = $&i_0 ia_at_+0.1 = $&i_p100 r0_tohm = $&r0"
print ia[10] ia[20] ia[25] ia[28] ia[30] ia[32] ia[35] ia[40] ia[50]
.endc
.end

stage 2 thick-oxide input device candidates: Vsg, gate current, gate capacitance and input noise
.options method=gear reltol=1e-4
.param wp=40u lp=2u ib=10n ws=1

* DEVICE WITH ITS GATE AT VREF2, ITS WELL AT THE SOURCE (WS=1) OR AT VDD (WS=0)
vdd vdd 0 {vdd}
vg g 0 {0.3*vdd} ac 0
vd d 0 {0.3*vdd-0.05}
bb b 0 v = {ws}*v(s) + (1-{ws})*{vdd}
is 0 s {ib}
cs s 0 1k
hout out 0 vd 1
xm d g s b sg13_hv_pmos w={wp} l={lp} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}

.control
set num_threads=1
compose wv values 40u 20u 20u 40u 10u 30u 15u 200u
compose lv values 4u 4u 8u 8u 4u 6u 6u 2u
compose sv values 1 1 1 1 1 1 1 1
let k = 0
while k < length(wv)
  let wnow = wv[k]
  let lnow = lv[k]
  let snow = sv[k]
  alterparam wp = $&wnow
  alterparam lp = $&lnow
  alterparam ws = $&snow
  reset
  op
  let vsg = v(s) - v(g)
  let ig_fa = 1e15*i(vg)
  let gm = @n.xm.nsg13_hv_pmos[gm]
  let gmid = gm/@n.xm.nsg13_hv_pmos[ids]
  let cgg_ff = 1e15*@n.xm.nsg13_hv_pmos[cgg]
  echo "w=$&wnow l=$&lnow well_at_source=$&snow vsg=$&vsg ig_fA=$&ig_fa gm_over_id=$&gmid cgg_fF=$&cgg_ff"
  noise v(out) vg dec 20 1 200 1
  let vn_uv = 1e6*inoise_total
  echo "vn_uVrms=$&vn_uv"
  destroy all
  let k = k + 1
end
.endc
.end

stage 2 input device candidates: Vsg, gate current and input noise, lv and thick oxide
.options method=gear reltol=1e-4
.param wp=0.15u lp=1u ib=10n dd=0 wh=40u lh=8u

* LV DEVICE WITH ITS WELL AT VREF2 AND ITS DRAIN AT THE GATE LEVEL
vdd vdd 0 {vdd}
vg g 0 {0.3*vdd} ac 0
vd d 0 {0.3*vdd-dd}
vb b 0 {0.3*vdd}
is 0 s {ib}
cs s 0 1k
hout out 0 vd 1
xm d g s b sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}

* Thick oxide is outside the specification's devices (sg13_lv MOS, cap_cmim, rppd). This part is the
* record of the thick-oxide pair that was tried and taken out (doc/notes/stage2.md).
* THICK-OXIDE DEVICE WITH ITS WELL AT ITS SOURCE AND ITS DRAIN 50 MV BELOW THE GATE
vgh gh 0 {0.3*vdd} ac 0
vdh dh 0 {0.3*vdd-0.05}
ish 0 sh {ib}
csh sh 0 1k
houth outh 0 vdh 1
xh dh gh sh sh sg13_hv_pmos w={wh} l={lh} ng=1 as={wh*0.34u} ad={wh*0.34u} ps={2*(wh+0.34u)} pd={2*(wh+0.34u)}

.control
set num_threads=1

* LV CANDIDATES
compose wv values 0.15u 1u 1u 1u 1u 1u 0.15u
compose lv values 1u 4u 4u 4u 4u 4u 1u
compose iv values 10n 10n 10n 10n 10n 10n 10n
compose dv values 0 0 0.05 0.1 0.15 0.2 0.2
let k = 0
while k < length(wv)
  let wnow = wv[k]
  let lnow = lv[k]
  let inow = iv[k]
  let dnow = dv[k]
  alterparam dd = $&dnow
  alterparam wp = $&wnow
  alterparam lp = $&lnow
  alterparam ib = $&inow
  reset
  op
  let vsg = v(s) - v(g)
  let ig_fa = 1e15*i(vg)
  let igs = 1e15*@n.xm.nsg13_lv_pmos[igs]
  let igd = 1e15*@n.xm.nsg13_lv_pmos[igd]
  let igc = 1e15*(@n.xm.nsg13_lv_pmos[igcs] + @n.xm.nsg13_lv_pmos[igcd])
  let igb = 1e15*@n.xm.nsg13_lv_pmos[igb]
  echo "w=$&wnow l=$&lnow ib=$&inow dd=$&dnow vsg=$&vsg ig_fA=$&ig_fa igs=$&igs igd=$&igd igc=$&igc igb=$&igb"
  noise v(out) vg dec 20 1 200 1
  let vn_uv = 1e6*inoise_total
  echo "vn_uVrms=$&vn_uv"
  destroy all
  let k = k + 1
end

* THICK-OXIDE CANDIDATES
alterparam ib = 10n
compose wv values 40u 20u 20u 40u 10u 30u 15u 200u
compose lv values 4u 4u 8u 8u 4u 6u 6u 2u
let k = 0
while k < length(wv)
  let wnow = wv[k]
  let lnow = lv[k]
  alterparam wh = $&wnow
  alterparam lh = $&lnow
  reset
  op
  let vsg = v(sh) - v(gh)
  let ig_fa = 1e15*i(vgh)
  let gmid = @n.xh.nsg13_hv_pmos[gm]/@n.xh.nsg13_hv_pmos[ids]
  let cgg_ff = 1e15*@n.xh.nsg13_hv_pmos[cgg]
  echo "hv w=$&wnow l=$&lnow vsg=$&vsg ig_fA=$&ig_fa gm_over_id=$&gmid cgg_fF=$&cgg_ff"
  noise v(outh) vgh dec 20 1 200 1
  let vn_uv = 1e6*inoise_total
  echo "hv vn_uVrms=$&vn_uv"
  destroy all
  let k = k + 1
end
.endc
.end

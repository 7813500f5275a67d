one input-device candidate: gate current and gm/ID at 60 nA
.options method=gear reltol=1e-4
.param wp=2u lp=5u ib=60n
vdd vdd 0 {vdd}
vs s 0 0.9
vg g 0 0.6
vd d 0 0.25
xm d g s s sg13_lv_pmos w={wp} l={lp} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.control
set num_threads=1
foreach w 1u 2u 4u 8u
  foreach l 1u 2.5u 5u 10u
    alterparam wp=$w
    alterparam lp=$l
    reset
    dc vs 0.65 1.1 0.002
    let id = abs(i(vd))
    meas dc vsx when id=60n
    let gmid = deriv(log(id))
    meas dc gmid_at find gmid when id=60n
    let ig = i(vg)
    meas dc ig_at find ig when id=60n
    echo "w=$w l=$l vs=$&vsx gmid=$&gmid_at ig_pA=$&ig_at"
  end
end
.endc
.end

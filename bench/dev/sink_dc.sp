DC path sink alone: Vgs for pA drain currents, drain at vref
.options method=gear reltol=1e-4
.param wsink=0.15u lsink=100u
vdd vdd 0 {vdd}
vd d 0 {vdd/2}
vg g 0 0
xm d g 0 0 sg13_lv_nmos w={wsink} l={lsink} ng=1 as={wsink*0.34u} ad={wsink*0.34u} ps={2*(wsink + 0.34u)} pd={2*(wsink + 0.34u)}
.control
set num_threads=1
dc vg -0.3 0.5 0.002
let id = -i(vd)
meas dc vgs5 when id=5p
meas dc vgs12 when id=12p
meas dc vgs40 when id=40p
meas dc id0 find id at=0
let id0_pa = 1e12*id0
echo "vgs_5p = $&vgs5"
echo "vgs_12p = $&vgs12"
echo "vgs_40p = $&vgs40"
echo "id_at_0_pa = $&id0_pa"
.endc
.end

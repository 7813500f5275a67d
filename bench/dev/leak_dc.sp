leakage of candidate sink devices at Vgs = 0 between the summing node and the sink source level
.param vsum = {vdd/2}
vs sum 0 {vsum}
vl low 0 {vsum-0.26}

XP1 low sum sum sum sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 low sum sum sum sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 low sum sum sum sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XP4 low sum sum sum sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1 sum low low 0 sg13_lv_nmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
set num_threads=1
op
let p1 = -1e12*i(vs)
echo "total_pa = $&p1"
let a = 1e12*@n.xp1.nsg13_lv_pmos[ids]
let b = 1e12*@n.xp2.nsg13_lv_pmos[ids]
let c = 1e12*@n.xp3.nsg13_lv_pmos[ids]
let d = 1e12*@n.xp4.nsg13_lv_pmos[ids]
let e = 1e12*@n.xn1.nsg13_lv_nmos[ids]
echo "p1_pa = $&a"
echo "p2_pa = $&b"
echo "p3_pa = $&c"
echo "p4_pa = $&d"
echo "n1_pa = $&e"
.endc
.end

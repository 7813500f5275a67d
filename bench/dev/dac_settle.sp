replica current after a code step, as in a calibration trial
.options method=gear reltol=1e-4
.param code_from=8 code_to=12

* SUPPLY, REFERENCE, ENABLE
vsup vdd 0 {vdd}
eref vref_src 0 vdd 0 0.5
rref vref_src vref 100k
ven sensor_en 0 {vdd}

* CODE STEP AT 100 US, 2 NS EDGES
.param b3f={floor(code_from/8)-2*floor(code_from/16)} b3t={floor(code_to/8)-2*floor(code_to/16)}
.param b2f={floor(code_from/4)-2*floor(code_from/8)} b2t={floor(code_to/4)-2*floor(code_to/8)}
.param b1f={floor(code_from/2)-2*floor(code_from/4)} b1t={floor(code_to/2)-2*floor(code_to/4)}
.param b0f={code_from-2*floor(code_from/2)} b0t={code_to-2*floor(code_to/2)}
vc3 code3 0 pwl 0 {b3f*vdd} 100u {b3f*vdd} 100.002u {b3t*vdd}
vc2 code2 0 pwl 0 {b2f*vdd} 100u {b2f*vdd} 100.002u {b2t*vdd}
vc1 code1 0 pwl 0 {b1f*vdd} 100u {b1f*vdd} 100.002u {b1t*vdd}
vc0 code0 0 pwl 0 {b0f*vdd} 100u {b0f*vdd} 100.002u {b0t*vdd}

xbias vdd 0 vref code3 code2 code1 code0 sensor_en ibias1 irep_b ibias2 ibuf vref2 vstepp vstepn vreset vmid bias

* REPLICA LOAD
vmeas irep_b irep 0
xota vdd 0 vmid vmid integ irep ota_fc
vinteg integ 0 {0.45*vdd}
xl1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 ibias2 ibias2 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save vmeas#branch xbias.gate_n
tran 20n 400u 0 200n
let irep = -vmeas#branch
meas tran i_before avg irep from=90u to=99u
meas tran i_window avg irep from=130.5u to=145.8u
meas tran i_final avg irep from=390u to=399u
let window_error_pct = 100*(i_window/i_final - 1)
let i_final_na = i_final*1e9
echo "window_error_pct = $&window_error_pct"
echo "irep_final_na = $&i_final_na"
.endc
.end

sensor decision against the integrator's distance from vmid
.options method=gear reltol=1e-4
.param code = 8
.param rhold = 1m
.param cextra = 0
.param trelease = 5u
.param tedge = 1

* SUPPLY, REFERENCE AND CODE
vsup vdd 0 {vdd}
eref vref_src 0 vdd 0 0.5
rref vref_src vref 100k
vc3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc0 code0 0 {vdd*(code - 2*floor(code/2))}
ven sensor_en 0 {vdd}

* BIAS BLOCK, LOADS AS IN THE CHANNEL
xbias vdd 0 vref code3 code2 code1 code0 sensor_en ibias1 irep ibias2 ibuf vref2 vstepp vstepn vreset vmid_ladder bias
xl1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 ibias2 ibias2 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw2 irep 0 cparasitic c=30f
xw8 vstepp 0 cparasitic c=20f
xw9 vstepn 0 cparasitic c=20f
xw10 vreset 0 cparasitic c=20f
xw11 vmid_ladder 0 cparasitic c=20f

* TRIP LEVEL
* rhold and cextra put a series resistor and a capacitor between the ladder tap and the
* sensor's vmid pin, the knobs with which the hold of the trip level was chosen.
rvmid vmid_ladder vmid {rhold}
cextra vmid 0 {cextra}

* CONTROLS, THROUGH THE LOGIC INTERFACE INVERTERS OF THE CHANNEL
vrst rst_n 0 pwl 0 0 {trelease} 0 {trelease + 2n} {vdd}
vclk clk_n 0 pwl 0 {vdd} {tedge} {vdd} {tedge + 2n} 0
xinv_rst int_rst rst_n vdd 0 sg13g2_inv_1
xinv_clk cmp_clk clk_n vdd 0 sg13g2_inv_1

xsen vdd 0 vstepp vstepn vreset vmid irep int_rst cmp_clk sensor_en cmp_out sensor
xinv_out cmp_out cmp_out_n vdd 0 sg13g2_inv_1

.control
set num_threads=1
save vdd xsen.integ xsen.vmid_hold vmid_ladder vreset vstepp vstepn xsen.quarter_p xsen.quarter_n cmp_clk xsen.outp xsen.outn

* FREE RAMP
* No decision, to find when the integrator crosses vmid and its slope there.
tran 2n 70u 0 20n
meas tran t_cross when v(xsen.integ)=v(xsen.vmid_hold) cross=1
let t_a = t_cross - 0.5e-6
let t_b = t_cross + 0.5e-6
meas tran v_a find v(xsen.integ) at=$&t_a
meas tran v_b find v(xsen.integ) at=$&t_b
meas tran v_reset find v(vreset) at=$&t_cross
meas tran v_mid find v(xsen.vmid_hold) at=$&t_cross
meas tran v_qp find v(xsen.quarter_p) at=$&t_cross
meas tran v_qn find v(xsen.quarter_n) at=$&t_cross
meas tran v_sp find v(vstepp) at=$&t_cross
meas tran v_sn find v(vstepn) at=$&t_cross
let slope = (v_b - v_a)/1e-6
let window_us = (t_cross - 5e-6)*1e6
let vth_mv = 1000*(v_mid - v_reset)
let slope_mv_us = slope*1e-3
echo "window_us = $&window_us"
echo "vth_mv = $&vth_mv"
echo "slope_mv_per_us = $&slope_mv_us"
let quarter_mv = 1000*(v_qp - v_qn)
let vth_over_quarter = vth_mv/quarter_mv
let vth_over_step = (v_mid - v_reset)/(v_sp - v_sn)
echo "quarter_mv = $&quarter_mv"
echo "vth_over_quarter = $&vth_over_quarter"
echo "vth_over_step = $&vth_over_step"

* DECISIONS
* Shell variables carry the bisection from one transient's plot to the next. The edge is
* first put 8 mV below vmid, then 8 mV above, then halved eight times.
let lo = t_cross - 8e-3/slope
let hi = t_cross + 8e-3/slope
set lo_s = $&lo
set hi_s = $&hi
set probe_s = $&lo
set diff_lo_s = 0
set diff_hi_s = 0
set runs_s = 0
set halt_s = 0
let half_vdd = v(vdd)[0]/2
set half_vdd_s = $&half_vdd
repeat 10
  if $halt_s eq 0
    alterparam tedge = $probe_s
    reset
    let stop = $probe_s + 0.3e-6
    tran 1n $&stop 0 20n
    let t_before = $probe_s - 20e-9
    let t_after = $probe_s + 100e-9
    meas tran d_int find v(xsen.integ) at=$&t_before
    meas tran d_mid find v(xsen.vmid_hold) at=$&t_before
    meas tran outn_after find v(xsen.outn) at=$&t_after
    meas tran mid_min min v(xsen.vmid_hold) from=$probe_s to=$&t_after
    meas tran int_min min v(xsen.integ) from=$probe_s to=$&t_after
    let diff = 1000*(d_int - d_mid)
    let trip = outn_after lt $half_vdd_s
    let dip_mid = 1000*(d_mid - mid_min)
    let dip_integ = 1000*(d_int - int_min)
    echo "probe $runs_s: integ - vmid = $&diff mV, trip = $&trip, dips vmid $&dip_mid mV, integ $&dip_integ mV"
    let runs = $runs_s + 1
    let lo = $lo_s
    let hi = $hi_s
    let probe = $probe_s
    if runs eq 1
      if trip
        echo "tripped 8 mV below vmid"
        set halt_s = 1
      end
      set diff_lo_s = $&diff
      set probe_s = $hi_s
    else
      if runs eq 2
        if trip
          set diff_hi_s = $&diff
        else
          echo "no trip 8 mV above vmid"
          set halt_s = 1
        end
      else
        if trip
          set hi_s = $probe_s
          set diff_hi_s = $&diff
        else
          set lo_s = $probe_s
          set diff_lo_s = $&diff
        end
      end
      let lo = $lo_s
      let hi = $hi_s
      let probe = (lo + hi)/2
      set probe_s = $&probe
    end
    set runs_s = $&runs
    set dip_mid_s = $&dip_mid
    set dip_integ_s = $&dip_integ
  end
end
let flip_mv = ($diff_lo_s + $diff_hi_s)/2
let flip_bracket_mv = $diff_hi_s - $diff_lo_s
let vmid_dip_mv = $dip_mid_s
let integ_dip_mv = $dip_integ_s
echo "flip_mv = $&flip_mv"
echo "flip_bracket_mv = $&flip_bracket_mv"
echo "vmid_dip_mv = $&vmid_dip_mv"
echo "integ_dip_mv = $&integ_dip_mv"
.endc
.end

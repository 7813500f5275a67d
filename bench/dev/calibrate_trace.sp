calibration trials traced at the sensor
.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

* The calibrate bench's options, since at reltol 1e-4 stage 1's operating point is found only by chance.
.options method=gear

.control
set num_threads=1
save v(cmp_out) v(vdd) v(done) v(code3) v(code2) v(code1) v(code0) v(int_rst) v(cmp_clk) v(xchannel.xsensor.integ) v(xchannel.vmid) v(xchannel.vreset) v(xchannel.vstepp) v(xchannel.vstepn)
let tstop = 24u + 26*30.52u
tran 50n $&tstop 0 1u
let vhalf = v(vdd)[0]/2
wrdata trace.dat v(xchannel.xsensor.integ) v(xchannel.vmid) v(cmp_clk) v(int_rst) v(code3) v(code2) v(code1) v(code0) v(done)

* EACH TRIAL: CODE, START OF THE RAMP, END AGAINST VMID
foreach k 1 2 3 4
  meas tran t_start when v(int_rst)=vhalf fall=$k
  meas tran t_edge when v(cmp_clk)=vhalf rise=$k
  let t_end = t_edge - 20n
  let t_ramp = t_start + 200n
  meas tran v_start find v(xchannel.xsensor.integ) at=$&t_ramp
  meas tran v_end find v(xchannel.xsensor.integ) at=$&t_end
  meas tran v_mid find v(xchannel.vmid) at=$&t_end
  meas tran c3 find v(code3) at=$&t_end
  meas tran c2 find v(code2) at=$&t_end
  meas tran c1 find v(code1) at=$&t_end
  meas tran c0 find v(code0) at=$&t_end
  let trial_code = 8*(c3 gt vhalf) + 4*(c2 gt vhalf) + 2*(c1 gt vhalf) + (c0 gt vhalf)
  let ramp_over_vth = (v_end - v_start)/(v_mid - v_start)
  let window_us = (t_edge - t_start)*1e6
  let t_after = t_edge + 1u
  meas tran out_after find v(cmp_out) at=$&t_after
  let tripped = out_after gt vhalf
  let above_mv = 1000*(v_end - v_mid)
  echo "code_trial$k = $&trial_code"
  echo "ramp_over_vth_trial$k = $&ramp_over_vth"
  echo "above_vmid_mv_trial$k = $&above_mv"
  echo "tripped_trial$k = $&tripped"
end
.endc
.end

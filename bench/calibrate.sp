* alacortexamp calibrate: power-up calibration by the logic, then .ac and .noise at the latched code

.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

.param probe_devices = 0
vprobe probe_flag 0 {probe_devices}

* Gear integration, since trapezoidal rings on the bias lines. The default reltol of 1e-3
* stands: at 1e-4 the operating point of stage 1's servo is found only by chance.
.options method=gear

.control
set num_threads=1
save v(vdd) v(vref) v(out) v(clk) v(rst_n) v(done) v(code3) v(code2) v(code1) v(code0) v(xchannel.vref2) v(xchannel.out2) v(xchannel.out1) v(probe_flag)

* CALIBRATION
let tstop = 24u + 26*30.52u
tran 50n $&tstop 0 1u
* The supply's last value, since a run from a supply ramp (ramp_us) starts at 0 V
let last = length(time) - 1
let vhalf = v(vdd)[last]/2
meas tran t_release when v(rst_n)=vhalf rise=1
meas tran t_done when v(done)=vhalf rise=1
let code = 8*(v(code3)[last] gt vhalf) + 4*(v(code2)[last] gt vhalf) + 2*(v(code1)[last] gt vhalf) + (v(code0)[last] gt vhalf)
let done_end = v(done)[last] gt vhalf
let period = 1/32768
let cycles = floor((t_done - 20u)/period) - floor((t_release - 20u)/period)
echo "code = $&code"
echo "done = $&done_end"
echo "cycles = $&cycles"

* Shell variables outlive the plot, so the small-signal passes take the code from them.
let next = code + 1
if next gt 15
  let next = 15
end
set code_latched = $&code
set code_next = $&next
let probe_value = v(probe_flag)[0]
set probe_devices_on = $&probe_value

* Every operating point from here on must converge as one, so a failed one stops the run
* with an error where ngspice would otherwise settle it by a transient.
optran 1 1 1 0 0 0

* BEFORE CALIBRATION
* The small-signal passes put sources at the code levels in place of the logic. Each pass
* finds its operating point from scratch (gmin stepping starts from zero), so the code is
* set by a parameter and a reset.
alterparam acmode = 1
alterparam code_ac = 8
reset
ac dec 20 0.05 20k
wrdata precal.dat v(out)

* AT THE LATCHED CODE
alterparam code_ac = $code_latched
reset
op
let vhalf = v(vdd)/2
let code_ac = 8*(v(code3) gt vhalf) + 4*(v(code2) gt vhalf) + 2*(v(code1) gt vhalf) + (v(code0) gt vhalf)
echo "code_ac = $&code_ac"
* Gate current through the stage 2 pseudo-resistor must not pull its output off vref2.
let stage2_drop_mv = 1000*(v(xchannel.vref2) - v(xchannel.out2))
echo "stage2_drop_mv = $&stage2_drop_mv"
* Stage 1 summing node: the DC path must carry the input gate current, not the pseudo-resistor.
let out1_offset_mv = 1000*(v(xchannel.out1) - v(vref))
echo "out1_offset_mv = $&out1_offset_mv"
* Device probes need the schematic, since an extracted cell renumbers its devices
* (signoff sim ... calibrate --schematic --at probe_devices=1).
if $probe_devices_on gt 0.5
  let dcpath_pa = 1e12*@n.xchannel.xstage1.xfb.xdc.xsk.nsg13_lv_nmos[ids]
  let pseudores_pa = 1e12*@n.xchannel.xstage1.xfb.xpr.xe1.nsg13_lv_pmos[ids]
  echo "dcpath_pa = $&dcpath_pa"
  echo "pseudores_pa = $&pseudores_pa"
end
ac dec 20 0.05 20k
wrdata ac.dat v(out)
noise v(out) vin dec 20 0.5 1k
setplot previous
wrdata noise.dat inoise_spectrum

* NEXT CODE UP
* At code 15 the next code is 15 again.
alterparam code_ac = $code_next
reset
ac dec 20 0.05 20k
wrdata next.dat v(out)
.endc
.end

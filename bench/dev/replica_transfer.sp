replica OTA output current against its differential input
.options method=gear reltol=1e-4
.param ib=120n vo_frac=0.42

* INPUTS AT VMID, OUTPUT HELD INSIDE THE RAMP
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vid id 0 0
einp inp cm id 0 0.5
einn inn cm id 0 -0.5
vout out 0 {vo_frac*vdd}
ibias ibias 0 {ib}
xota vdd 0 inp inn out ibias ota_fc

.control
set num_threads=1
dc vid -0.08 0.08 0.5m
let iout = -i(vout)
let gm = deriv(iout)
meas dc gm0 find gm at=0
meas dc i_max max iout
let gm_us = gm0*1e6
let i_max_na = i_max*1e9
echo "gm_us = $&gm_us"
echo "i_max_na = $&i_max_na"

* LARGE-SIGNAL RATIO AT FRACTIONS OF THE LADDER STEP
* Fractions 1, 3/4, 2/3, 1/2, 1/3 and 1/4 of the step, each printed as ratio_percent_of_step_NN.
foreach percent 100 75 67 50 33 25
  let dv = vdd[0]/40*$percent/100
  meas dc i_dv find iout at=$&dv
  let ratio = i_dv/(gm0*dv)
  echo "ratio_percent_of_step_$percent = $&ratio"
end
.endc
.end

* alacortexamp tone_stages: the function bench's power-up and 20 Hz tone, with stage 1 and stage 2 read each period
* signoff sim bench/dev/dev.toml tone_stages --corner tt,fast_hot --samples 0 --at ain=0,0.25m,1m
* ain = 0 shows the settling after calibration alone. Each period k (0 to 2, 50 ms from
* 1 ms) prints the mean of out1 - vref and out2 - vref2 and the half peak-to-peak of out1
* and out2, in mV.

.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

.param fin = 20
.param tin = 1m

* Gear integration and the default reltol, as in the function bench.
.options method=gear

.control
set num_threads=1
save v(vref) v(out) v(xchannel.out1) v(xchannel.out2) v(xchannel.vref2)
tran 1u 151m 0 20u
let stage1 = 1000*(v(xchannel.out1) - v(vref))
let stage2 = 1000*(v(xchannel.out2) - v(xchannel.vref2))
foreach k 0 1 2
  let from = 1m + $k*50m
  let to = from + 50m
  meas tran mean1 avg stage1 from=$&from to=$&to
  meas tran mean2 avg stage2 from=$&from to=$&to
  meas tran pp1 pp stage1 from=$&from to=$&to
  meas tran pp2 pp stage2 from=$&from to=$&to
  let amp1 = pp1/2
  let amp2 = pp2/2
  echo "out1_mean_mv_$k = $&mean1"
  echo "out2_mean_mv_$k = $&mean2"
  echo "out1_amp_mv_$k = $&amp1"
  echo "out2_amp_mv_$k = $&amp2"
end
.endc
.end

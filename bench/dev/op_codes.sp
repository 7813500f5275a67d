* alacortexamp operating points of the channel at four codes, from scratch each
* The wide set of the sign-off options: with --samples 8 --at vdd=1.08,1.2,1.32 it finds the
* small-signal operating point of the channel at 96 points (stage 1 notes, "Gmin path on the
* mismatch samples"). A point that finds no op stops the run with an error.

.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

.options method=gear

.control
set num_threads=1
optran 1 1 1 0 0 0
alterparam acmode = 1
foreach code 0 6 8 15
  alterparam code_ac = $code
  reset
  op
  let out1_mv = 1000*(v(xchannel.out1) - v(vref))
  echo "out1_mv_code$code = $&out1_mv"
  destroy all
end
.endc
.end

channel noise budget at a fixed code: input-referred share of each device, 1 to 200 Hz
.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

.options method=gear reltol=1e-4

.control
set num_threads=1
optran 1 1 1 0 0 0
alterparam acmode = 1
alterparam code_ac = 8
reset
op
noise v(out) vin dec 20 1 200 1000
print inoise_total
print all
.endc
.end

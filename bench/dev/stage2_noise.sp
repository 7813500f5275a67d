channel noise budget at a fixed code: input-referred share of each device, 1 to 200 Hz
.include $ROOT/ip/channel.spice
.include $ROOT/ip/stage1.spice
.include $ROOT/ip/stage2.spice
.include $ROOT/bench/hookup.inc

* LATCHED STATE
* code_noise is the code that calibrate latched at the corner (--at code_noise=7).
.param code_noise = 8
.param acmode = 1
.param code_ac = {code_noise}

.options method=gear

.control
set num_threads=1
optran 1 1 1 0 0 0
op
noise v(out) vin dec 20 1 200 1000
print inoise_total
print all
.endc
.end

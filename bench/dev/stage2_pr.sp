stage 2 pseudo-resistor: current and incremental resistance against the voltage across it
.include $ROOT/ip/pseudores_stage2.spice
.options method=gear reltol=1e-4 abstol=1e-17
.param ib2=20n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref2 vref2 0 {0.3*vdd}
ib2 ibias2 0 {ib2}
xbias ibias2 ibias2 vdd vdd sg13_lv_pmos w=1.25u l=2u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u

* A HELD AT VREF2 AS THE SUMMING NODE, B SWEPT AS THE OUTPUT
va a 0 {0.3*vdd}
vb b a 0
xpr a b vref2 ibias2 vdd 0 pseudores_stage2

.control
set num_threads=1
optran 1 1 1 0 0 0
op
dc vb -0.25 0.25 1m
let iab = i(vb) - i(va)
let g = deriv(iab)
foreach vx -0.2 -0.1 -0.05 -0.02 0 0.02 0.05 0.1 0.2
  meas dc ix find iab at=$vx
  meas dc gx find g at=$vx
  let ix_pa = 1e12*ix
  let rx_gohm = 1e-9/gx
  echo "vba=$vx i_pA=$&ix_pa r_GOhm=$&rx_gohm"
end
.endc
.end

strongarm threshold with ideal inputs
.include $ROOT/ip/sensor.spice
.options method=gear reltol=1e-4
.param diff = 0
.param tedge = 100n

* IDEAL INPUTS AT THE TRIP LEVEL
vsup vdd 0 {vdd}
vcm inn 0 {vdd/2}
vin inp 0 {vdd/2 + diff}
ven enable 0 {vdd}

* CLOCK THROUGH A LOGIC INVERTER
vclk clk_n 0 pwl 0 {vdd} {tedge} {vdd} {tedge + 2n} 0
xinv_clk clk clk_n vdd 0 sg13g2_inv_1
xsa vdd 0 inp inn clk enable outp outn strongarm
* The sensor's own inverters load the outputs
xbufn outn set vdd 0 sensor_inverter
xbufp outp reset vdd 0 sensor_inverter
xw1 set 0 cparasitic c=2f
xw2 reset 0 cparasitic c=2f

.control
set num_threads=1
save vdd outn

* BISECTION ON THE INPUT DIFFERENCE, -4 TO +4 MV
set lo_s = -4e-3
set hi_s = 4e-3
repeat 12
  let probe = ($lo_s + $hi_s)/2
  alterparam diff = $&probe
  set probe_s = $&probe
  reset
  tran 1n 200n 0 5n
  meas tran outn_after find v(outn) at=200n
  let trip = outn_after lt v(vdd)[0]/2
  if trip
    set hi_s = $probe_s
  else
    set lo_s = $probe_s
  end
end
let flip_mv = 500*($lo_s + $hi_s)
echo "flip_mv = $&flip_mv"
.endc
.end

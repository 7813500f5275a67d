* stage 1 feedback network: C1/C2 from the current into the summing node held at vref
.options method=gear
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
vin in 0 dc {vdd/2} ac 1
vout out 0 dc {vdd/2} ac 0
vsum sum 0 dc {vdd/2}
* one unit of the OTA's bias diode at its code-8 current gives the pseudo-resistor its gate bias
xpd ibias ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibias ibias 0 12n
xfb vdd 0 vref in sum out ibias stage1_feedback
.control
set num_threads=1
* no transient fallback: a ratio read at an op that gmin and source stepping cannot find stops the run
optran 1 1 1 0 0 0
* 10 kHz lies well above the corners of the pseudo-resistor and of the summing node's DC path
ac lin 1 10k 10k
let c1_current = mag(i(vsum))
alter vin acmag=0
alter vout acmag=1
ac lin 1 10k 10k
let c2_current = mag(i(vsum))
let c1_c2_ratio = ac1.c1_current / c2_current
print c1_c2_ratio
.endc
.end

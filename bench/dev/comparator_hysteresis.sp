comparator with the sensor latch, threshold rising and falling
.options method=gear reltol=1e-4
.param latch=0

* LATCH CELLS
* latch=0 is the first NAND latch on outp and outn, latch=1 the buffered NOR latch of the sensor.
.subckt test_nand a b y vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 y a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
.subckt test_nor a b y vdd vss
xm1 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 y b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
.subckt test_inv a y vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

* CLEARED AT -20 MV, UP FROM -4 MV TO +4 MV OVER 32 US, BACK DOWN, DECISIONS AT 1 MHZ
vsup vdd 0 {vdd}
vcm acm 0 {vdd/2}
vramp ainp 0 pwl 0 {vdd/2-20m} 3u {vdd/2-20m} 3.001u {vdd/2-4m} 35u {vdd/2+4m} 67u {vdd/2-4m}
vck ack 0 pulse 0 {vdd} 0.5u 2n 2n 0.5u 1u
xsa vdd 0 ainp acm ack vdd outp outn strongarm
.if (latch == 0)
xset outn qb q vdd 0 test_nand
xreset outp q qb vdd 0 test_nand
.else
xbufn outn setp vdd 0 test_inv
xbufp outp resetp vdd 0 test_inv
xset setp q qb vdd 0 test_nor
xreset resetp qb q vdd 0 test_nor
.endif
xw1 q 0 cparasitic c=8f
xw2 qb 0 cparasitic c=3f
vlatch latch_flag 0 {latch}

.control
set num_threads=1
save q ack
tran 1n 67u 0 20n
meas tran t_set when v(q)=0.6 rise=1 from=3u
meas tran t_clear when v(q)=0.6 fall=1 from=35u
let up_mv = (floor(t_set*1e6 - 0.5) + 0.5 - 3)/32 * 8 - 4
let down_mv = 4 - (floor(t_clear*1e6 - 0.5) + 0.5 - 35)/32 * 8
let hysteresis_mv = up_mv - down_mv
echo "threshold_up_mv = $&up_mv"
echo "threshold_down_mv = $&down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end

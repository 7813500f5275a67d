.subckt strongarm vdd vss inp inn clk enable outp outn

* INPUT PAIR AND TAIL
XM1 x1 inp tail vss sg13_lv_nmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 128 um2 a side, 0.5 mV sigma from the pair
XM2 x2 inn tail vss sg13_lv_nmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM0 tail clk foot vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; tail, off while clk is low, W/L 2 for leakage
XM9 foot enable vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; open while the sensor is off

* LATCH
XM3 outn outp x1 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; latch, 4 um2, since its offset reached the input at 1 mV
XM4 outp outn x2 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 outn outp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; latch, matched to M3
XM6 outp outn vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PRECHARGE
XM7 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge, minimum length
XM8 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XW_x1 x1 vss cparasitic c=3f
XW_x2 x2 vss cparasitic c=3f
XW_outp outp vss cparasitic c=3f
XW_outn outn vss cparasitic c=3f
XW_tail tail vss cparasitic c=3f
.ends strongarm

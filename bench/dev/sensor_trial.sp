sensor dev bench
.options method=gear reltol=1e-4
.param ilo=110n ihi=130n
vsup vdd 0 pwl 0 0 1u {vdd}
eref vref_src 0 vdd 0 0.5
rref vref_src vref 100k
vens en_s 0 pwl 0 0 1u {vdd}
ren en_s sensor_en 1k
rc3 vdd code3 10k
rc2 0 code2 10k
rc1 0 code1 10k
rc0 0 code0 10k
xbias vdd 0 vref code3 code2 code1 code0 sensor_en ibias1 irepb ibias2 ibuf vref2 vstepp vstepn vreset vmid bias
xl1 ibias1 ibias1 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 irepb irepb vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl3 ibias2 ibias2 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl4 ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* irep sink: 120 nA for trial 1, then ilo, ihi, ilo
iirep irep 0 pwl 0 120n 60u 120n 60.1u {ilo} 120u {ilo} 120.1u {ihi} 180u {ihi} 180.1u {ilo}

* int_rst high for 40 us of every 60 us trial, 15.26 us integration, then cmp_clk for 4 us
vrst rst_s 0 pwl 0 0 1u {vdd} 40u {vdd} 40.001u 0 58u 0 58.001u {vdd}
+ 100u {vdd} 100.001u 0 118u 0 118.001u {vdd} 160u {vdd} 160.001u 0 178u 0 178.001u {vdd}
+ 220u {vdd} 220.001u 0 238u 0 238.001u {vdd}
rrst rst_s int_rst 1k
vclk clk_s 0 pwl 0 0 55.26u 0 55.261u {vdd} 57.26u {vdd} 57.261u 0
+ 115.26u 0 115.261u {vdd} 117.26u {vdd} 117.261u 0 175.26u 0 175.261u {vdd} 177.26u {vdd} 177.261u 0
+ 235.26u 0 235.261u {vdd} 237.26u {vdd} 237.261u 0
rclk clk_s cmp_clk 1k

xsen vdd 0 vstepp vstepn vreset vmid irep int_rst cmp_clk sensor_en cmp_out sensor
xload cmp_out out_b vdd 0 bias_inverter

* Gm of an identical OTA at the same common mode, output held mid-swing
vcmp gp 0 {vdd/2+0.5m}
vcmn gn 0 {vdd/2-0.5m}
vo1 o1 0 0.45
vo2 o2 0 0.45
xg1 vdd 0 gp gn o1 ib1 ota_fc
ig1 ib1 0 120n
xg2 vdd 0 gn gp o2 ib2 ota_fc
ig2 ib2 0 120n

.control
set num_threads=1
save integ xsen.integ cmp_out cmp_clk int_rst vmid vreset vstepp vstepn vo1#branch vo2#branch vsup#branch vdd xsen.outp xsen.outn
tran 5n 240u 0 200n
meas tran v_start find v(xsen.integ) at=40.02u
meas tran v_pre find v(xsen.integ) at=39.9u
meas tran v_end find v(xsen.integ) at=55.25u
meas tran v_mid find v(vmid) at=55u
meas tran v_reset find v(vreset) at=39u
meas tran v_sp find v(vstepp) at=55u
meas tran v_sn find v(vstepn) at=55u
let v_dv = v_sp - v_sn
meas tran i1 find vo1#branch at=55u
meas tran i2 find vo2#branch at=55u
meas tran out1 find v(cmp_out) at=57u
meas tran v_end2 find v(xsen.integ) at=115.25u
meas tran out2 find v(cmp_out) at=117u
meas tran v_end3 find v(xsen.integ) at=175.25u
meas tran out3 find v(cmp_out) at=177u
meas tran v_end4 find v(xsen.integ) at=235.25u
meas tran out4 find v(cmp_out) at=237u
meas tran t_clk when v(cmp_clk)=0.6 rise=2
meas tran t_out when v(cmp_out)=0.6 cross=1 from=115u
meas tran t_clk3 when v(cmp_clk)=0.6 rise=3
meas tran t_out3 when v(cmp_out)=0.6 cross=1 from=175u
meas tran t_clk4 when v(cmp_clk)=0.6 rise=4
meas tran t_out4 when v(cmp_out)=0.6 fall=1 from=235u
meas tran v_hold1 find v(xsen.integ) at=41u
let gm = abs(i1 - i2)/2e-3
let ramp_mv = (v_end - v_pre)*1000
let expect_mv = gm*v_dv*15.26e-6/2.5e-12*1000
let x = gm*1e6
echo "gm_us = $&x"

meas tran op1 find v(xsen.outp) at=115.3u
meas tran on1 find v(xsen.outn) at=115.3u
meas tran op2 find v(xsen.outp) at=116u
meas tran on2 find v(xsen.outn) at=116u
meas tran op3 find v(xsen.outp) at=118u
meas tran on3 find v(xsen.outn) at=118u
meas tran ck1 find v(cmp_clk) at=116u
echo "ramp_mv = $&ramp_mv"
echo "ramp_expected_mv = $&expect_mv"
let x = ramp_mv/expect_mv
echo "ramp_ratio = $&x"
let x = (v_mid - v_reset)*1000
echo "vth_mv = $&x"
let x = v_start - v_reset
let x = x*1000
echo "reset_step_mv = $&x"
echo "out_120n = $&out1"
echo "integ_end_ilo_1 = $&v_end2"
echo "out_ilo_1 = $&out2"
echo "integ_end_ihi = $&v_end3"
echo "out_ihi = $&out3"
echo "integ_end_ilo_2 = $&v_end4"
echo "out_ilo_2 = $&out4"
echo "vmid = $&v_mid"
let x = (t_out4 - t_clk4)*1e9
echo "tdec_fall_ns = $&x"
let x = (v_pre - v_reset)*1000
echo "reset_hold_mv = $&x"
let x = (t_out3 - t_clk3)*1e9
echo "tdec_rise_ns = $&x"
.endc
.end

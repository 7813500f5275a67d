input device of the stage 1 OTA alone: 1/f and white noise, 1 to 200 Hz
.options method=gear reltol=1e-4
.param id=48n
vdd vdd 0 {vdd}
vg g 0 dc {vdd/2} ac 1
vd d 0 {vdd/2 - 0.35}
id_source vdd s {id}
xm d g s s sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
noise v(s) vg dec 20 0.5 1k
setplot previous
wrdata noise.dat inoise_spectrum
.endc
.end

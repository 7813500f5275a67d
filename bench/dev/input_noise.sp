input device of the stage 1 OTA alone: 1/f and white noise, 1 to 200 Hz
.param id=48n
vdd vdd 0 {vdd}
vg g 0 dc {vdd/2} ac 1
vd d 0 {vdd/2 - 0.35}
id_source vdd s {id}
xm d g s s sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
noise v(s) vg dec 20 1 200
setplot previous
* Integrate the input-referred density over 1 to 200 Hz.
let f = frequency
let p = inoise_spectrum^2
let n = length(f)
let acc = 0
let k = 1
while k lt n
  let acc = acc + 0.5*(p[k] + p[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let noise_uvrms = 1e6*sqrt(acc)
let density_1hz_nv = 1e9*inoise_spectrum[0]
echo "noise_uvrms = $&noise_uvrms"
echo "density_1hz_nv = $&density_1hz_nv"
.endc
.end

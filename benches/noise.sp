noise: input-referred noise at both ends of the span, words 10000
.include circuits/expgen.sp
.include circuits/oroagc_core.sp

* supplies, and a reference current with a mirror's output resistance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg

* differential input on the 0.9 V common mode, one source across the pair
* The noiseless halves take vdiff in anti-phase, so .noise refers the output
* to the differential input through the differential gain.
vcm cm 0 0.9
vdiff diff 0 dc 0 ac 1
ep vip_src cm diff 0 0.5
en vin_src cm diff 0 -0.5
rip vip_src vinp 1k
rin vin_src vinn 1k
cloadp voutp 0 2p
cloadn voutn 0 2p

* control from a quiet source referred to AVSS, as a DAC would drive it
vctl vctl_src 0 0.6
rctl vctl_src vctl 10k

* words at mid code, calibration off
vcal cal 0 0
.include benches/core_midcode.inc

* KLU gives wrong results in .noise
.options sparse

.control
set num_threads=1

* ends of the span from the operating point
op
let vtop = v(vcref) + 0.15
let vbottom = v(vcref) - 0.15
set vtops = "$&vtop"
set vbottoms = "$&vbottom"

* top of the span
alter vctl dc = $vtops
noise v(voutp, voutn) vdiff dec 20 100 10k
setplot noise2
let in_int = inoise_total * 1e6
let out_int = onoise_total * 1e6
echo noise_int_top_uv = $&in_int
echo out_noise_int_top_uv = $&out_int
setplot noise1
* point 20 of the sweep is 1 kHz
let in_1k_nv = inoise_spectrum[20] * 1e9
let out_1k_nv = onoise_spectrum[20] * 1e9
echo noise_1k_top_nv = $&in_1k_nv
echo out_noise_1k_top_nv = $&out_1k_nv
let gain_1k_db = db(onoise_spectrum[20] / inoise_spectrum[20])
echo gain_1k_top_db = $&gain_1k_db
wrdata noise_top.txt inoise_spectrum onoise_spectrum

* bottom of the span
alter vctl dc = $vbottoms
noise v(voutp, voutn) vdiff dec 20 100 10k
setplot noise4
let in_int = inoise_total * 1e6
let out_int = onoise_total * 1e6
echo noise_int_bottom_uv = $&in_int
echo out_noise_int_bottom_uv = $&out_int
setplot noise3
* point 20 of the sweep is 1 kHz
let in_1k_nv = inoise_spectrum[20] * 1e9
let out_1k_nv = onoise_spectrum[20] * 1e9
echo noise_1k_bottom_nv = $&in_1k_nv
echo out_noise_1k_bottom_nv = $&out_1k_nv
let gain_1k_db = db(onoise_spectrum[20] / inoise_spectrum[20])
echo gain_1k_bottom_db = $&gain_1k_db
wrdata noise_bottom.txt inoise_spectrum onoise_spectrum

.endc
.end

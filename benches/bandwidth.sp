bandwidth: gain against frequency at both ends of the span, words 10000
.include circuits/expgen.sp
.include circuits/oroagc_core.sp

* supplies, and a reference current with a mirror's output resistance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg

* differential input on the 0.9 V common mode
vcm cm 0 0.9
vip vip_src cm dc 0 ac 0.5
vin vin_src cm dc 0 ac -0.5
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

* KLU solves the extracted core's matrix faster than the default solver
.options klu

.control
set num_threads=1

* ends of the span from the operating point
op
let vtop = v(vcref) + 0.15
let vbottom = v(vcref) - 0.15
set vtops = "$&vtop"
set vbottoms = "$&vbottom"

* gain against frequency at the top of the span
alter vctl dc = $vtops
ac dec 20 100 10meg
let gain = db(mag(v(voutp) - v(voutn)))
meas ac gain_1k find gain at=1k
let edge = gain_1k - 3
meas ac f3db when gain=edge fall=1
let bw_khz = f3db / 1e3
let phase = 180 / pi * cph(v(voutp) - v(voutn))
echo bw_khz = $&bw_khz
echo gain_1k_db = $&gain_1k
wrdata response_top.txt gain phase

* gain against frequency at the bottom of the span
alter vctl dc = $vbottoms
ac dec 20 100 10meg
let gain = db(mag(v(voutp) - v(voutn)))
meas ac gain_1k_bottom find gain at=1k
let edge = gain_1k_bottom - 3
meas ac f3db_bottom when gain=edge fall=1
let bw_bottom_khz = f3db_bottom / 1e3
let phase = 180 / pi * cph(v(voutp) - v(voutn))
echo gain_1k_bottom_db = $&gain_1k_bottom
echo bw_bottom_khz = $&bw_bottom_khz
wrdata response_bottom.txt gain phase
.endc
.end

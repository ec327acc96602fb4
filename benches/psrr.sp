psrr: differential rejection of AVDD at the top of the span, words 10000
.include circuits/expgen.sp
.include circuits/oroagc_core.sp

* supplies, and a reference current with a mirror's output resistance;
* AVDD carries the AC ripple in the second run
vavdd avdd 0 dc {vdd} ac 0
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

* set the control to the top of the span, 0.15 V above VCREF
op
let vtop = v(vcref) + 0.15
alter vctl dc = $&vtop

* differential gain
ac dec 10 1k 100k
let gain = mag(v(voutp) - v(voutn))
meas ac gain_1k find gain at=1k
meas ac gain_100k find gain at=100k
set gain_1k = "$&gain_1k"
set gain_100k = "$&gain_100k"

* AVDD to the differential output
alter vip ac = 0
alter vin ac = 0
alter vavdd ac = 1
ac dec 10 1k 100k
let leak = mag(v(voutp) - v(voutn))
wrdata psrr_curve.txt db(ac1.gain/leak)
meas ac leak_1k find leak at=1k
meas ac leak_100k find leak at=100k
let psrr_1k_db = db($gain_1k / leak_1k)
let psrr_100k_db = db($gain_100k / leak_100k)
echo psrr_1k_db = $&psrr_1k_db
echo psrr_100k_db = $&psrr_100k_db
.endc
.end

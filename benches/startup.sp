startup: AVDD ramped from 0 in 10 us, tail current settling
.include circuits/expgen.sp
.include circuits/oroagc_core.sp

* supplies ramp together; the reference current source, like a PMOS mirror,
* cannot lift the pin above AVDD
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
bibias avdd ibias i = 5u * tanh(max(v(avdd) - v(ibias), 0) / 0.1)

* input at its common mode, control at zero
vcm cm 0 0.9
rip cm vinp 1k
rin cm vinn 1k
cloadp voutp 0 2p
cloadn voutn 0 2p
ectl vctl_src 0 vcref 0 1
rctl vctl_src vctl 10k

* words at mid code from the logic supply, calibration off
vcal cal 0 0
vstrobe strobe 0 0
eg4 gtrim4 0 dvdd 0 1
vg3 gtrim3 0 0
vg2 gtrim2 0 0
vg1 gtrim1 0 0
vg0 gtrim0 0 0
eo4 otrim4 0 dvdd 0 1
vo3 otrim3 0 0
vo2 otrim2 0 0
vo1 otrim1 0 0
vo0 otrim0 0 0

xdut avdd 0 ibias vinp vinn voutp voutn vctl vcref cal gtrim4 gtrim3 gtrim2 gtrim1 gtrim0
+ otrim4 otrim3 otrim2 otrim1 otrim0 strobe gcmp ocmp oroagc_core

* KLU solves the extracted core's matrix faster than the default solver
.options klu

.control
set num_threads=1
save v(avdd) v(voutp) v(voutn)
tran 10n 80u 0 20n

* the output common mode carries the tail current through the loads
let common = (v(voutp) + v(voutn)) / 2
meas tran final avg common from=70u to=80u
let error = abs(common / final - 1)
let supply95 = 0.95 * v(avdd)[length(v(avdd)) - 1]
meas tran t95 when v(avdd)=supply95 rise=1
meas tran t_settled when error=0.01 fall=last
let settle_us = (t_settled - t95) * 1e6
if t_settled < t95
  let settle_us = 0
end
echo settle_us = $&settle_us
echo common_final_v = $&final
.endc
.end

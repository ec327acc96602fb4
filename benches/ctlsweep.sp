ctlsweep: gain and AVDD current with the control swept from AVSS to AVDD
.include circuits/expgen.sp
.include circuits/oroagc_core.sp

* supplies, and a reference current with a mirror's output resistance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg

* differential input on the 0.9 V common mode, stepped by +-0.5 mV on VINP
* within every control level: low for the first second, high for the second
vcm cm 0 0.9
vip vip_src cm pwl(0 -0.5m 0.25 -0.5m 1 -0.5m 1.25 0.5m 2 0.5m 2.25 -0.5m) r=0.25
vin vin_src cm 0
rip vip_src vinp 1k
rin vin_src vinn 1k
cloadp voutp 0 2p
cloadn voutn 0 2p

* control from a quiet source referred to AVSS, as a DAC would drive it, in 37
* levels from AVSS to AVDD, each held for 2 s after a 0.5 s ramp
* The holds are far longer than any time constant of the circuit, so each
* sample is a DC point reached from the one before. signoff runs ngspice in
* its HSPICE mode, where every AC or DC point would start cold instead.
bctl vctl_src 0 v = v(avdd) * max(0, floor(time / 2) - 1 + min(1, 2 * (time - 2 * floor(time / 2)))) / 36
rctl vctl_src vctl 10k

* words at mid code, calibration off
vcal cal 0 0
.include benches/core_midcode.inc

.options method=gear trtol=1000

.control
set num_threads=1
let levels = 37
save v(vctl) v(voutp) v(voutn) i(vavdd)
tran 0.5 74 0 1
let out = v(voutp) - v(voutn)

* gain from the input step and AVDD current at the end of each level's holds
let index = 0
let previous = -1000
let falls = 0
let idd_worst = 0
let found = 0
while index < levels
  let t_low = 2 * index + 1
  let t_high = 2 * index + 2
  meas tran out_low find out at=$&t_low
  meas tran out_high find out at=$&t_high
  meas tran control find v(vctl) at=$&t_high
  meas tran idd_now find i(vavdd) at=$&t_high
  let gain_db = db((out_high - out_low) / 1m)
  let idd = -idd_now * 1e6
  echo control $&control gain_db $&gain_db idd_ua $&idd
  if idd > idd_worst
    let idd_worst = idd
  end
  if gain_db < previous - 0.05
    let falls = falls + 1
  end
  let previous = gain_db
  let found = found + 1
  let index = index + 1
end

* print the figures only for a whole sweep
if found = levels
  let monotonic = falls eq 0
  echo ctl_monotonic = $&monotonic
  echo ctl_idd_max_ua = $&idd_worst
end
.endc
.end

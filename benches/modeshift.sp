modeshift: branch balance at zero control in calibration and in operation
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

* control held at zero
ectl vctl_src 0 vcref 0 1
rctl vctl_src vctl 10k

* words at mid code, calibration on in the first run
vcal cal 0 {dvdd}
.include benches/core_midcode.inc

* KLU solves the extracted core's matrix faster than the default solver
.options klu

.control
set num_threads=1

* calibration: the branches flow into the sense pins
op
let ia = i(v.xdut.xgen.vbra)
let ib = i(v.xdut.xgen.vbrb)
let cal_pct = 200 * (ia - ib) / (ia + ib)
set cal_pct = "$&cal_pct"

* operation: the branches flow into the fold diodes
alter vcal dc = 0
op
let ia = i(v.xdut.xgen.vbra)
let ib = i(v.xdut.xgen.vbrb)
let run_pct = 200 * (ia - ib) / (ia + ib)

let shift_pct = run_pct - $cal_pct
echo balance_cal_pct = $cal_pct
echo balance_run_pct = $&run_pct
echo shift_pct = $&shift_pct
.endc
.end

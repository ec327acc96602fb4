ctlsweep: gain and AVDD current with the control swept from AVSS to AVDD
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

* No KLU here: below the span at ss_cold it settled the operating point with
* the gain core's tail node at 13 mV instead of 1.22 V (see the notes).
* The AC analysis keeps its operating point for the AVDD current, so each
* control value costs one operating point instead of two.
.options keepopinfo

.control
set num_threads=1
let steps = 36
let previous = -1000
let falls = 0
let idd_worst = 0
let index = 0
op
let supply = v(avdd)
set supply = "$&supply"
setplot const
destroy all

* step the control from AVSS to AVDD in 36 steps
while index <= steps
  let vset = $supply * index / steps
  set vset = "$&vset"
  alter vctl dc = $vset
  ac lin 1 1k 1k
  let gdb = db(mag(v(voutp) - v(voutn)))
  set gdb = "$&gdb"
  setplot previous
  let idd = -i(vavdd) * 1e6
  set idd = "$&idd"
  echo control $vset gain_db $gdb idd_ua $idd
  setplot const
  destroy all
  if $idd > idd_worst
    let idd_worst = $idd
  end
  if $gdb < previous - 0.05
    let falls = falls + 1
  end
  let previous = $gdb
  let index = index + 1
end
let monotonic = falls eq 0
echo ctl_monotonic = $&monotonic
echo ctl_idd_max_ua = $&idd_worst
.endc
.end

follower: peaking of the two flipped-voltage followers, gate to source node
.include circuits/expgen.sp
.include circuits/oroagc_core.sp

* supplies, and a reference current with a mirror's output resistance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg

* differential input on the 0.9 V common mode
vcm cm 0 0.9
vip vip_src cm 0
vin vin_src cm 0
rip vip_src vinp 1k
rin vin_src vinn 1k
cloadp voutp 0 2p
cloadn voutn 0 2p

* control from a quiet source referred to AVSS, as a DAC would drive it
vctl vctl_src 0 dc 0.45 ac 0
* AC current into VCREF moves the reference side of the quad
iref 0 vcref dc 0 ac 0
rctl vctl_src vctl 10k

* words at mid code, calibration off
vcal cal 0 0
.include benches/core_midcode.inc

.control
set num_threads=1
let worst = 0
op
let vzero = v(vcref)
set zero = "$&vzero"
setplot const

* control side at zero and at both ends of the span, reference side at zero
foreach offset -0.15 0 0.15
  let vset = $zero + $offset
  alter vctl dc = $&vset
  alter vctl ac = 1
  alter iref ac = 0
  ac dec 40 1k 1g
  let gain = db(mag(v(xdut.xgen.xcore.xa) / v(xdut.xgen.vcp)))
  let peak = vecmax(gain) - gain[0]
  echo control $offset peaking_a_db $&peak
  set peak = "$&peak"
  setplot const
  if $peak > worst
    let worst = $peak
  end
end
alter vctl dc = $zero
alter vctl ac = 0
alter iref ac = 1u
ac dec 40 1k 1g
let gain = db(mag(v(xdut.xgen.xcore.xb) / v(vcref)))
let peak = vecmax(gain) - gain[0]
echo reference peaking_b_db $&peak
set peak = "$&peak"
setplot const
if $peak > worst
  let worst = $peak
end
echo peaking_db = $&worst
.endc
.end

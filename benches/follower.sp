follower: peaking of the level shifters, the quad's followers and the return follower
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
rctl vctl_src vctl 10k

* AC currents into the shifters' common reference and into the return divider
iq 0 xdut.xgen.xcore.vq dc 0 ac 0
ihalf 0 xdut.xgen.xdiv.vhalf dc 0 ac 0

* words at mid code, calibration off
vcal cal 0 0
.include benches/core_midcode.inc

.control
set num_threads=1
let worst_follower = 0
let worst_shifter = 0
let worst_return = 0
op
let vzero = v(vcref)
set zero = "$&vzero"
setplot const

* control side at both ends of the span and at zero
foreach offset -0.15 0 0.15
  let vset = $zero + $offset
  alter vctl dc = $&vset
  alter vctl ac = 1
  alter iq ac = 0
  alter ihalf ac = 0
  ac dec 40 1k 1g
  let follower = db(mag(v(xdut.xgen.xcore.xa) / v(xdut.xgen.xcore.ga)))
  let shifter = db(mag(v(xdut.xgen.xcore.ga) / v(xdut.xgen.vcp)))
  let peak_follower = vecmax(follower) - follower[0]
  let peak_shifter = vecmax(shifter) - shifter[0]
  echo control $offset follower_a_db $&peak_follower shifter_a_db $&peak_shifter
  set peak_follower = "$&peak_follower"
  set peak_shifter = "$&peak_shifter"
  setplot const
  if $peak_follower > worst_follower
    let worst_follower = $peak_follower
  end
  if $peak_shifter > worst_shifter
    let worst_shifter = $peak_shifter
  end

  * return follower, driven through the replica stack
  alter vctl ac = 0
  alter ihalf ac = 1n
  ac dec 40 1k 1g
  let ret = db(mag(v(xdut.xgen.xdiv.ret) / v(xdut.xgen.xdiv.rin)))
  let peak_return = vecmax(ret) - ret[0]
  echo control $offset return_db $&peak_return
  set peak_return = "$&peak_return"
  setplot const
  if $peak_return > worst_return
    let worst_return = $peak_return
  end
end

* reference side at zero control, both shifters driven through VQ
alter vctl dc = $zero
alter vctl ac = 0
alter ihalf ac = 0
alter iq ac = 1u
ac dec 40 1k 1g
let follower = db(mag(v(xdut.xgen.xcore.xb) / v(xdut.xgen.xcore.gb)))
let shifter = db(mag(v(xdut.xgen.xcore.gb) / v(xdut.xgen.xcore.vq)))
let peak_follower = vecmax(follower) - follower[0]
let peak_shifter = vecmax(shifter) - shifter[0]
echo reference follower_b_db $&peak_follower shifter_b_db $&peak_shifter
set peak_follower = "$&peak_follower"
set peak_shifter = "$&peak_shifter"
setplot const
if $peak_follower > worst_follower
  let worst_follower = $peak_follower
end
if $peak_shifter > worst_shifter
  let worst_shifter = $peak_shifter
end

echo peaking_db = $&worst_follower
echo shifter_peaking_db = $&worst_shifter
echo return_peaking_db = $&worst_return
.endc
.end

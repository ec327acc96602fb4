follower: peaking of the level shifters and the return follower
.include circuits/expgen.sp
.include circuits/oroagc_core.sp

* supplies, and a reference current with a mirror's output resistance
vavdd avdd 0 dc {vdd} ac 0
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
* The control excites shifter A and the return follower, and supply ripple
* reaches shifter B through VQ. Each shifter is a closed loop around its input,
* so a rise of its output above the low-frequency response is its own peaking.
* The quad's followers are judged by their loop gain in the fvfloop bench: their
* gate-to-source response showed under 0.2 dB with 31 degrees of margin.
* The return follower is judged by the quality factor of its output impedance,
* seen as RET against the drop on R: the peak over the geometric mean of the
* inductive value a decade below it and the capacitive value a decade above it.
vctl vctl_src 0 dc 0.45 ac 0
rctl vctl_src vctl 10k


* words at mid code, calibration off
vcal cal 0 0
.include benches/core_midcode.inc

* KLU solves the extracted core's matrix faster than the default solver
.options klu

.control
set num_threads=1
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
  alter vavdd ac = 0
  ac dec 40 1k 1g
  let shifter = db(mag(v(xdut.xgen.xcore.ga)))
  let peak_shifter = vecmax(shifter) - shifter[0]
  let zret = mag(v(xdut.xgen.xdiv.ret) / (v(xdut.xgen.xdiv.vg5) - v(xdut.xgen.xdiv.ret)))
  let zmax = vecmax(zret)
  meas ac f_peak max_at zret
  let f_low = f_peak / 10
  let f_high = f_peak * 10
  meas ac z_low find zret at=f_low
  meas ac z_high find zret at=f_high
  let quality = zmax / sqrt(z_low * z_high * f_high / f_low)
  let peak_return = quality
  echo control $offset shifter_a_db $&peak_shifter return_q $&peak_return
  set peak_shifter = "$&peak_shifter"
  set peak_return = "$&peak_return"
  setplot const
  if $peak_shifter > worst_shifter
    let worst_shifter = $peak_shifter
  end
  if $peak_return > worst_return
    let worst_return = $peak_return
  end
end

* shifter B at zero control, driven through VQ by supply ripple
alter vctl dc = $zero
alter vctl ac = 0
alter vavdd ac = 1
ac dec 40 1k 1g
let shifter = db(mag(v(xdut.xgen.xcore.gb)))
let peak_shifter = vecmax(shifter) - shifter[0]
echo reference shifter_b_db $&peak_shifter
set peak_shifter = "$&peak_shifter"
setplot const
if $peak_shifter > worst_shifter
  let worst_shifter = $peak_shifter
end

echo shifter_peaking_db = $&worst_shifter
echo return_q = $&worst_return
.endc
.end

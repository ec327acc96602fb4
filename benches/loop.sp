loop: converter loop gain, broken at the op-amp output, whole core around it
.include circuits/expgen.sp

* The blocks are wired as in oroagc_core, except that the op-amp output reaches
* the converter through a DC-closed, AC-open break, so every return path of the
* core stays in the loop.

* supplies, and a reference current with a mirror's output resistance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg

* input at its common mode, control from a quiet source
vcm cm 0 0.9
rip cm vinp 1k
rin cm vinn 1k
cloadp voutp 0 2p
cloadn voutn 0 2p
vctl vctl_src 0 0.45
rctl vctl_src vctl 10k

* words at mid code, calibration off
vcal cal 0 0
vstrobe strobe 0 0
vg4 gtrim4 0 {dvdd}
vg3 gtrim3 0 0
vg2 gtrim2 0 0
vg1 gtrim1 0 0
vg0 gtrim0 0 0
vo4 otrim4 0 {dvdd}
vo3 otrim3 0 0
vo2 otrim2 0 0
vo1 otrim1 0 0
vo0 otrim0 0 0

* core blocks
xbias avdd 0 ibias vbn vbnc vbp vbpc bias
xgen  avdd 0 vctl vcref cal gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 vgen isna isnb vbn vbnc vbp vbpc expgen
xamp  avdd 0 vgen vsrc opout cal strobe otrim4 otrim3 otrim2 otrim1 otrim0 ocmp vpre vbn vbnc vbp vbpc opamp
xvi   avdd 0 gate vsrc tail cal vpre vbn vbnc vbp vtoi
xgc   0 vinp vinn voutp voutn tail gaincore
xcmp  avdd 0 isna isnb cal strobe gcmp comparator
cw_vgen  vgen  0 20f
cw_vsrc  vsrc  0 20f
cw_opout opout 0 15f
cw_tail  tail  0 30f
cw_outp  voutp 0 30f
cw_outn  voutn 0 30f
cw_isna  isna  0 40f
cw_isnb  isnb  0 40f
cw_vcref vcref 0 20f
cw_vbn   vbn   0 50f
cw_vbp   vbp   0 50f

* loop break
lbreak opout gate 1g
cinject gate inject 1
vinject inject 0 dc 0 ac 1

* KLU solves the extracted core's matrix faster than the default solver
.options klu

.control
set num_threads=1
let pm_worst = 360
op
let vzero = v(vcref)
set zero = "$&vzero"

foreach offset -0.15 0.15
  let vset = $zero + $offset
  alter vctl dc = $&vset
  ac dec 40 10 100meg
  let loopgain = -v(opout) / v(gate)
  let mag_db = db(loopgain)
  let phase_deg = cph(loopgain) * 180 / pi
  meas ac f_unity when mag_db=0 fall=1
  meas ac phase_at find phase_deg at=f_unity
  let pm = 180 + phase_at
  if pm > 180
    let pm = pm - 360
  end
  echo offset $offset unity_hz $&f_unity pm_deg $&pm
  set pm_now = "$&pm"
  setplot const
  if $pm_now < pm_worst
    let pm_worst = $pm_now
  end
end
echo pm_deg = $&pm_worst
.endc
.end

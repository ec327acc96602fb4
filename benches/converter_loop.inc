* Converter loop, opened between VSRC and the op-amp's inverting input
* The blocks are wired as in oroagc_core. VT carries the voltage injection and
* serves as the ammeter of the current injection II, so the op-amp's input and
* the converter's source keep their loads (Tian's two-injection method). The
* deck sets the control offsets to measure in the variable ends.

* supplies, and a reference current with a mirror's output resistance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg

* input at its common mode
vcm cm 0 0.9
rip cm vinp 1k
rin cm vinn 1k
cloadp voutp 0 2p
cloadn voutn 0 2p
* control at VCREF plus the offset that the deck steps
ectl vctl_src offset vcref 0 1
voffset offset 0 0
rctl vctl_src vctl 1k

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
xamp  avdd 0 vgen vfb opout cal strobe otrim4 otrim3 otrim2 otrim1 otrim0 ocmp vpre vbn vbnc vbp vbpc opamp
xvi   avdd 0 opout vsrc tail cal vpre vbn vbnc vbp vtoi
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
vt vfb vsrc dc 0 ac 1
ii 0 vfb dc 0 ac 0

* KLU solves the extracted core's matrix faster than the default solver
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach end $ends
  if $end < 0
    set curve = loop_bottom.txt
  else
    set curve = loop_top.txt
  end
  set backoff = 0
  alter voffset dc = $end

  * voltage injection, stepping the control down while the loop has no gain
  * At the converter's current limit the op-amp output rests near AVDD, so the
  * loop is measured at the highest control that still regulates, where gm of
  * the converter and the loop gain above the Miller zero are largest.
  alter vt ac = 1
  alter ii ac = 0
  ac dec 20 1 100meg
  let low_gain = mag(v(vsrc)[0] / v(vfb)[0])
  while low_gain < 100
    let step = $backoff + 0.005
    set backoff = "$&step"
    if $backoff > 0.1
      echo no loop gain within 0.1 V below the control offset $end V, so no curve is written
      set curve = none
      break
    end
    let shifted = $end - $backoff
    alter voffset dc = $&shifted
    ac dec 20 1 100meg
    let low_gain = mag(v(vsrc)[0] / v(vfb)[0])
  end
  set voltage_run = $curplot
  echo control offset $end V backoff $backoff V low-frequency loop gain $&low_gain

  * current injection
  alter vt ac = 0
  alter ii ac = 1
  ac dec 20 1 100meg
  let tv = -{$voltage_run}.v(vsrc) / {$voltage_run}.v(vfb)
  let ti = i(vt) / (1 - i(vt))
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop_gain)
  let loop_im = imag(loop_gain)
  let backoff_v = 0 * loop_re + $backoff
  wrdata $curve loop_re loop_im backoff_v
end
.endc

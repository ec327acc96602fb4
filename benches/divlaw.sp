divlaw: VGEN of the generator divider against the ideal law at both ends and zero of the span
.include $ROOT/circuits/bias.sp
.include circuits/expdiv.sp

* supplies and the bias block on its reference current
vavdd avdd 0 {vdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg
xbias avdd 0 ibias vbn vbnc vbp vbpc bias

* trim unit gate from a diode of 27 trim units on one bias unit, as in the core
ibt vbt 0 0.5u
xbt vbt vbt avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27

* branch currents at zero control, calibration off, sense pins near the fold voltage
ia avdd da 2.8u
ib avdd db 2.8u
vcal cal 0 0
vsna isna 0 0.55
vsnb isnb 0 0.55

xdut avdd 0 da db cal vgen isna isnb vbt vbp vbpc expdiv

.control
set num_threads=1

* zero of the span
op
let vzero = v(vgen)
set vzero = "$&vzero"

* bottom of the span, IB/IA = 0.93/6.9
alter ia dc = 6.9u
alter ib dc = 0.93u
op
let vbottom = v(vgen)
set vbottom = "$&vbottom"

* top of the span, IB/IA = 6.9/0.93
alter ia dc = 0.93u
alter ib dc = 6.9u
op
let vtop = v(vgen)

* error of each end against VGEN = IB / (beta5 R IA), relative to zero
let ratio = 6.9 / 0.93
let err_bottom = abs(20 * log10(($vbottom / $vzero) * ratio))
let err_top = abs(20 * log10((vtop / $vzero) / ratio))
let law_err_db = err_bottom
if err_top > err_bottom
  let law_err_db = err_top
end
let vgen_bottom_mv = 1000 * $vbottom
let vgen_zero_mv = 1000 * $vzero
let vgen_top_mv = 1000 * vtop
echo vgen_bottom_mv = $&vgen_bottom_mv
echo vgen_zero_mv = $&vgen_zero_mv
echo vgen_top_mv = $&vgen_top_mv
echo law_err_bottom_db = $&err_bottom
echo law_err_top_db = $&err_top
echo law_err_db = $&law_err_db
.endc
.end

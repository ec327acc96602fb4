expctl: control hold during calibration and clamp levels in operation

* The bias block comes in from its schematic: a cell of the configuration
* without a layout would put every row on the schematic.
.include circuits/bias.sp

* supplies, and the bias block fed as in the core's trim bench
vavdd avdd 0 {vdd}
ibias avdd ibias 5u
ribias avdd ibias 20meg
xbias avdd 0 ibias vbn vbnc vbp vbpc bias

* VCP drives only the shifters' gates in the core, so it carries no load here
vctl vctl 0 0
vcal cal 0 {dvdd}
xdut avdd 0 vctl vcref cal vcp vbn vbp vbpc expctl

.control
set num_threads=1

* hold during CAL, control at each rail
op
let supply = v(avdd)
let hold_low = 1e6 * (v(vcp) - v(vcref))
set hold_low = "$&hold_low"
alter vctl dc = $&supply
op
let hold_high = 1e6 * (v(vcp) - v(vcref))
set hold_high = "$&hold_high"

* clamp levels in operation
alter vcal dc = 0
op
let clamp_high = 1000 * (v(vcp) - v(vcref))
set clamp_high = "$&clamp_high"
alter vctl dc = 0
op
let clamp_low = 1000 * (v(vcp) - v(vcref))

* larger of the two holds
let low = abs($hold_low)
let high = abs($hold_high)
let cal_hold = (low + high + abs(low - high)) / 2
echo hold_low_uv = $hold_low
echo hold_high_uv = $hold_high
echo cal_hold_uv = $&cal_hold
echo clamp_high_mv = $clamp_high
echo clamp_low_mv = $&clamp_low
.endc
.end

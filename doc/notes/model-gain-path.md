# Verilog-A model of the gain path

model/oroagc.va models the path from the control to the output: the control clamp, the quad and its kIQ sources, the triode divider, the V-I converter with its current limit, and the weak-inversion gain core with its output pole. It is continuous-time only and holds no calibration. It stands for the IP after calibration, or at the mid code of both trim words. `make model` compiles it with OpenVAF into build/oroagc.osdi, for any x86-64 host.

## Ports

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | The output currents are drawn from AVDD |
| VINP, VINN | input | Differential input, no input current |
| VOUTP, VOUTN | output | Differential output, RL and the pair's capacitance to AVSS; load each with 2 pF |
| VCTL | input | Gain control, no input current |
| VCREF | output | Zero of the control, vcref behind rcref |

## Equations

The control x = VCTL - VCREF is scaled by gctl and clamped, x / (1 + |x / vclamp|^pclamp)^(1 / pclamp). With u = x / Vov, the quad gives I1 = IQ (1 - u)^2 and I2 = IQ (1 + u)^2 inside |u| < 1. Past u = 1 the first branch is off and the second carries 4 IQ u, and the other way round past u = -1. The denominator carries IA = I1 + kA IQ and the numerator IB = I2 + kB IQ.

R carries IA from VG5 to the return node at VT5 + delta + r VGEN, and M5 carries IB in triode, so VGEN solves beta5 [(R IA + delta) VGEN + (r - 1/2) VGEN^2] = IB. The model takes the root that stays finite as r approaches 1/2. The tail current is 2 (VGEN - Vos) / Rs, held under ilim by a limit of sharpness plim.

The gain core steers the tail current by tanh(Vin / (2 n UT)) into RL on each side, so its small-signal gain is Itail (RL || ro) / (2 n UT). The pair's output resistance ro = 1 / (lambda Itail / 2) is seen differentially through the common tail, so it leaves the output common mode at RL Itail / 2. The kit's lvt PMOS pair is not in weak inversion over the whole span. Its slope factor rises from 1.49 at 50 nA to 2.06 at 9 uA at tt, which would put 4 dB of error into a constant n. The model therefore uses n + nsqrt (Itail / 1 uA)^(1/2) + nlin Itail / 1 uA, which follows the gain core within 0.04 dB over the tail currents of the span. The EKV interpolation n (1 + (1 + 4 IC)^(1/2)) / 2 was tried first and left 1 dB.

## Parameters

Every parameter is a model parameter. The model bench fits all but rcref and ratio at each corner, with both trim words at 10000 and CAL low.

| Parameter | Meaning | Fitted from |
|---|---|---|
| vcref, rcref | Zero of the control and its source resistance | VCREF of the generator block (rcref is not fitted) |
| gctl, vclamp, pclamp | Gain, level and sharpness of the clamp | Quad input against control, +-0.3 V |
| iq, vov, ka, kb | Quad bias, overdrive and the two kIQ ratios | Fold diode currents over the span, relative error |
| rdiv, beta5, delta, ratio | R, M5's beta, the return's offset and the return divider's ratio (0.36) | VGEN over the span from the fitted currents, dB |
| rs, vos, ilim, plim | Degeneration, input offset and the tail current limit | Converter block, VGEN from 0.5 mV to 0.4 V |
| rl, n, nsqrt, nlin, lambda | Load, slope factor terms and output conductance | Gain core block, tail current from 20 nA to 12 uA |
| cout | The pair's own capacitance on each output, with 30 fF of wire | Output pole at 2 pF and 4 pF loads |

The divider's parameters absorb what the square law misses in the quad, so rdiv and beta5 are effective values (rdiv is 109 kOhm at tt against the drawn 84 kOhm).

## Using the model

Load the OSDI file before the netlist is read, for example with `pre_osdi build/oroagc.osdi` in the deck's control section, and instantiate it with a model card:

```
.model agc oroagc vcref=0.4472 iq=2.02e-6 vov=0.178 ...
nagc avdd 0 vinp vinn voutp voutn vctl vcref agc
```

The fitted values of each corner are printed by `signoff sim signoff/oroagc.toml model --corner CORNER`.

## Agreement

The model bench compares the model with the whole core over the span, 31 control points, and reads the gain from a +-0.5 mV step of the differential input, which the 1 kHz AC gain at the bottom of the span matches within 0.01 dB in both views.

k_balance is kB - kA from the fit, in units of IQ, and stands for the balance of the two kIQ sources at mid code (model_k_balance, within 0.05).

| Corner | err_db | Largest at | thd_dbc | k_balance |
|---|---|---|---|---|
| tt | 0.137 | -0.11 V | -78.5 | 0.0006 |
| ss_cold | 0.211 | -0.12 V | -76.5 | -0.0009 |
| ff_hot | 0.262 | +0.15 V | -79.9 | 0.0115 |

The THD is that of the model at 100 mVpp differential output and the top of the span, from a 1 kHz tone over four periods. It comes from the tanh alone and does not stand for the transistors' distortion.

Figures in this note are from `signoff sim signoff/oroagc.toml model` at each corner, on the schematic with the generator core extracted.

# oroagc datasheet

oroagc is a variable-gain amplifier whose gain in dB is linear in a control voltage. It is built for the microphone AGC of a hearing wearable, on SKY130 (sky130A) at 1.8 V, and shares its supply with the wearable's DSP, so it is designed for rejection of AVDD noise. A class-AB pseudo-exponential generator turns the control into a voltage VGEN that follows (k + (1 + u)^2) / (k + (1 - u)^2). A two-stage Miller op-amp and a source-degenerated device turn VGEN into the tail current of a PMOS differential pair with poly loads, whose gain follows that current. After reset a 5-bit SAR balances the generator's two branches and trims the op-amp's offset in the same five clock cycles, then freezes both words. The generator follows "Novel Low-Power High-dB Range CMOS Pseudo-Exponential Cells" (De La Cruz Blas and López-Martín), Section III, Fig. 2(b).

```
 IBIAS ─► bias ─ VBN, VBNC, VBP, VBPC ───────────────────────────────────────────────┐
                                                                                      ▼
 VCTL ─► expgen: expctl (clamp, hold switch) ─ expcore (shifters, quad, kIQ + trim) ─ expdiv (fold, R, M5) ─ VGEN ─► opamp ─► vtoi ─ TAIL ─► gaincore ─► VOUTP/N
         │ VCREF out       ▲ CAL, GTRIM[4:0]                      ▲ OTRIM[4:0]  ◄─ VSRC ─┘              ▲ VINP/N
         └─ ISNA, ISNB (CAL=1) ─► comparator ─ GCMP ─► sar ◄─ OCMP ─ opamp
                                    ▲ STROBE                  ▲ CLK, RST_N
```

## Where the figures come from

Unless a figure says otherwise, it comes from one `signoff run` of each configuration in signoff/ (oroagc, expcore, expdiv and expctl), run by `.ci/run` in a fresh clone of fdeb052 (build/signoff/NAME/spec/values.csv). In the whole-IP runs the generator's three leaves (expctl, expcore and expdiv) are simulated from their extracted layouts (capacitance only), which the tables' View column calls "generator extracted", and the other analog blocks (bias, opamp, vtoi, gaincore and comparator) on transistors from their schematics, with junction areas and estimated wire loads on the nets between blocks. Figures marked model come from the Verilog-A model with the parameters that the model bench fits at the same corner. The SAR is co-simulated from its RTL.

The three corners are:

| Corner | Process | AVDD, DVDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.7 V | 0 C | high |
| ff_hot | fast | 1.9 V | 70 C | low |

The specification's ranges also include the crossings of these (fast at 0 C and 1.9 V, slow at 70 C and 1.7 V, and others). Some of them are not met yet; they are listed under Open items.

## Pins

| Pin | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | Analog supply, 1.7 to 1.9 V |
| DVDD | supply | Logic supply, the same range |
| IBIAS | input | Reference current, 5 uA into the pin |
| VINP, VINN | input | Differential input, DC-coupled, common mode 0.9 V (0.85 to 0.95 V) |
| VOUTP, VOUTN | output | Differential output, designed for 2 pF on each pin; the common mode rises with the gain from near AVSS |
| VCTL | input | Gain control, referred to AVSS. The gain rises with VCTL - VCREF over the span of +-0.15 V |
| VCREF | output | Zero of the control, a quiet voltage referred to AVSS. Load it with no DC current |
| CLK | input | 1 MHz calibration clock |
| RST_N | input | Active-low reset. Calibration starts when it rises |
| DONE | output | High once both trim words are frozen |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD, DVDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 70 | C |
| IBIAS | | 5 | | uA |
| Input common mode | 0.85 | 0.9 | 0.95 | V |
| Load on each output | | 2 | | pF |
| Control span, VCTL - VCREF | -0.15 | | 0.15 | V |
| CLK | | 1 | | MHz |
| RST_N low, after AVDD is up and at every later reset | 20 | | | us |

## Characteristics

The tables are made by scripts/results_table.py with --characteristics from the runs' values.csv. Min and max are taken over tt, ss_cold and ff_hot and, for the rows with a mismatch run, over its 16 seeds. Typ is tt (the nominal die, or the seeds' range where the row is judged on seeds). A row that the specification states at tt alone has one corner.

| Row | Limit | Min | Typ | Max | Corners | View |
|---|---|---|---|---|---|---|
| gain_range | at least 30 dB | 30.88 | 35.05 | 37.58 | tt, ss_cold, ff_hot | schematic, generator extracted |
| max_gain | at least 20 dB | 21.4 | 21.86 | 22.1 | tt, ss_cold, ff_hot | schematic, generator extracted |
| db_linearity | at most 1.0 dB | 0.564 | 0.581 | 0.94 | tt, ss_cold, ff_hot | schematic, generator extracted |
| range_40db | at least 40 dB (stretch) | 30.88 | 35.05 | 37.58 | tt, ss_cold, ff_hot | schematic, generator extracted |
| cal_time | at most 10 us | 7.502 | 7.502 | 7.502 | tt, ss_cold, ff_hot | schematic, generator extracted |
| imbalance_trimmed | -4 to 4 % | -1.597 | -1.597 to 0.9694 | 1.28 | tt, ss_cold, ff_hot (16 seeds) | schematic, generator extracted |
| imbalance_untrimmed | printed (stretch) | -5.824 | -5.507 to 4.76 | 4.82 | tt, ss_cold, ff_hot (16 seeds) | schematic, generator extracted |
| psrr_1k | at least 40 dB | 81.94 | 81.94 to 114.6 | 114.6 | tt (16 seeds) | schematic, generator extracted |
| psrr_100k | at least 30 dB | 55.2 | 55.2 to 89.2 | 89.2 | tt (16 seeds) | schematic, generator extracted |
| bandwidth | at least 100 kHz | 456.2 | 505.3 | 574.5 | tt, ss_cold, ff_hot | schematic, generator extracted |
| supply_current | at most 80 uA | 67.07 | 67.07 | 67.07 | tt | schematic, generator extracted |
| function_typical | at least 30 dB | 35.31 | 35.31 | 35.31 | tt | schematic, generator extracted |
| function | at least 30 dB | 31 | 35.31 | 37.6 | tt, ss_cold, ff_hot | schematic, generator extracted |
| loop_stability | at least 60 deg | 66.43 | 72.54 | 78.36 | tt, ss_cold, ff_hot | schematic, generator extracted |
| startup | at most 20 us | 12.24 | 14.66 | 17.31 | tt, ss_cold, ff_hot | schematic, generator extracted |
| model_agreement | at most 0.5 dB | 0.1399 | 0.1399 | 0.2278 | tt, ss_cold, ff_hot | model against schematic, generator extracted |
| thd_model | at most -40 dBc (stretch) | -78.93 | -78.36 | -77.95 | tt, ss_cold, ff_hot | model |
| sar_bench | at most 0 | 0 | 0 | 0 | tt | RTL |
| sar_reset | at most 0 | 0 | 0 | 0 | tt | RTL and synthesised netlist |
| sar_route | at most 0 | 0 | 0 | 0 | tt | routed SAR |
| sar_setup | at least 0 ns | 96.34 | 96.34 | 96.34 | tt | routed SAR |
| sar_hold | at least 0 ns | 0.123 | 0.123 | 0.123 | tt | routed SAR |
| control_monotonic | at least 1 | 1 | 1 | 1 | tt, ss_cold, ff_hot | schematic, generator extracted |
| control_supply_current | at most 80 uA | 75.84 | 77.04 | 77.04 | tt, ss_cold, ff_hot | schematic, generator extracted |
| mode_change | -0.3 to 0.3 % | 0.00918 | 0.04095 | 0.1567 | tt, ss_cold, ff_hot | schematic, generator extracted |
| opamp_trimmed_offset | -62 to 62 uV | -32.71 | -32.71 to 36.47 | 61.86 | tt, ss_cold, ff_hot (16 seeds) | schematic, generator extracted |
| loop_gain_margin | at least 6 dB | 10.23 | 12.81 | 13.53 | tt, ss_cold, ff_hot | schematic, generator extracted |
| loop_seeds_phase_margin | at least 60 deg | 64.57 | 70.1 to 89.55 | 89.55 | tt, ss_cold, ff_hot (16 seeds) | schematic, generator extracted |
| loop_seeds_gain_margin | at least 6 dB | 9.21 | 11.79 to 24.2 | 24.2 | tt, ss_cold, ff_hot (16 seeds) | schematic, generator extracted |
| follower_stability | at least 60 deg | 66.82 | 69.01 | 71.25 | tt, ss_cold, ff_hot | schematic, generator extracted |
| shifter_margin | at least 60 deg | 76.77 | 86.1 | 94.91 | tt, ss_cold, ff_hot | schematic, generator extracted |
| return_margin | at least 60 deg | 69.31 | 69.31 | 69.83 | tt, ss_cold, ff_hot | schematic, generator extracted |
| shifter_stability | at most 1.0 dB | 0 | 0.06953 | 0.3566 | tt, ss_cold, ff_hot | schematic, generator extracted |
| return_stability | at most 0.8 | 0.387 | 0.3943 | 0.3943 | tt, ss_cold, ff_hot | schematic, generator extracted |
| m3_headroom | at least 0.25 V | 0.2954 | 0.3351 | 0.3595 | tt, ss_cold, ff_hot | schematic, generator extracted |
| m4_headroom | at least 0.18 V | 0.2815 | 0.3046 | 0.3127 | tt, ss_cold, ff_hot | schematic, generator extracted |
| sink_headroom | at least 0.33 V | 0.4022 | 0.5866 | 0.7878 | tt, ss_cold, ff_hot | schematic, generator extracted |
| recovery_time | at most 10 us | 25.76 | 25.76 | 30.62 | tt, ss_cold, ff_hot | schematic, generator extracted |
| whole_gain_top | 20 to 30 dB | 21.52 | 22.12 | 22.12 | tt, ss_cold, ff_hot | schematic, generator extracted |
| whole_gain_bottom | -25 to -5 dB | -15.49 | -13.2 | -9.479 | tt, ss_cold, ff_hot | schematic, generator extracted |
| sar_area | printed (stretch) | 4900 | 4900 | 4900 | tt | routed SAR |
| noise_1k_top | printed (stretch) | 24.44 | 24.81 | 25.45 | tt, ss_cold, ff_hot | schematic, generator extracted |
| noise_1k_bottom | printed (stretch) | 250.4 | 365.5 | 458.2 | tt, ss_cold, ff_hot | schematic, generator extracted |
| noise_band_top | printed (stretch) | 2.031 | 2.083 | 2.169 | tt, ss_cold, ff_hot | schematic, generator extracted |
| noise_band_bottom | printed (stretch) | 24.89 | 36.35 | 45.58 | tt, ss_cold, ff_hot | schematic, generator extracted |
| bandwidth_bottom | printed (stretch) | 402.9 | 449.9 | 512.3 | tt, ss_cold, ff_hot | schematic, generator extracted |
| model_k_balance | -0.05 to 0.05 | -0.0009 | 0.0006 | 0.0106 | tt, ss_cold, ff_hot | model fit to schematic, generator extracted |

The psrr bench holds both trim words at mid code (10000), so psrr_1k and psrr_100k are not figures of a calibrated die. A die whose calibrated GTRIM puts the converter at its current limit at the top of the span rejects AVDD less, because its tail current then follows AVDD.

Each drawn leaf of the generator on its own, from its extracted layout. The core runs a 5-bit trim search on DC branch currents with both shifter inputs at an AVSS-referred zero. The divider's row is VGEN's largest departure from the ideal law at both span ends and zero, with two bench currents into DA and DB. The control leaf's rows are VCP against VCREF during CAL with VCTL at either rail (cal_hold), and VCP - VCREF in operation with VCTL at AVDD and at AVSS (clamp_high, clamp_low, in mV):

| Row | Limit | Min | Typ | Max | Corners | View |
|---|---|---|---|---|---|---|
| core_imbalance_trimmed | -4 to 4 % | -0.5783 | -0.5229 to -0.0023 | -0.0012 | tt, ss_cold, ff_hot (16 seeds) | extracted layout |
| core_imbalance_untrimmed | printed (stretch) | -5.304 | -5.304 to 6.587 | 7.014 | tt, ss_cold, ff_hot (16 seeds) | extracted layout |

| Row | Limit | Min | Typ | Max | Corners | View |
|---|---|---|---|---|---|---|
| divider_law | at most 0.8 dB | 0.5373 | 0.5373 | 0.6133 | tt, ss_cold, ff_hot | extracted layout |

| Row | Limit | Min | Typ | Max | Corners | View |
|---|---|---|---|---|---|---|
| cal_hold | at most 50 uV | 0.04878 | 0.1629 | 18.7 | tt, ss_cold, ff_hot | extracted layout |
| clamp_high | printed (stretch) | 803.5 | 873.3 | 965.1 | tt, ss_cold, ff_hot | extracted layout |
| clamp_low | printed (stretch) | -433 | -398.7 | -360.6 | tt, ss_cold, ff_hot | extracted layout |

The gain range, line error and the widest range within 1 dB (the stretch row range_40db) come from a control sweep of 31 points over the span after a calibration transient. The gain at each control point is read from a step of +-0.5 mV on the input, held long enough to settle, and the bench checks it against an AC analysis at 1 kHz at both ends of the span (within 0.01 dB). The output pole lies near 500 kHz, so the two are the same gain.

## Gain control

![Gain against control](gain_vs_control.png)

The gain rises by 35.05 dB over the span at tt, 37.58 dB at ss_cold and 30.88 dB at ff_hot, with a largest deviation from a straight line of 0.581, 0.940 and 0.564 dB and a slope of 120, 131 and 106 dB/V. The maximum gain, at the top of the span, is 21.86, 22.10 and 21.40 dB. The specification's law has k = 0.2. The model's fit of the generator's branch currents gives a realized k (kA and kB in the model's table) of about 0.40 at tt, 0.38 at ss_cold and 0.44 to 0.45 at ff_hot, because the quad works in moderate inversion, and the gain core's pair leaves weak inversion toward the top of the span, so the range is narrower than the law with k = 0.2 would give over the same span. The range held within 1 dB of a line (range_40db, a stretch row) is the whole span at every corner, and it is short of 40 dB.

The plot shows the schematic view (every block from its schematic), the extracted view (the generator's three leaves extracted) and the model at each corner, from `make plot-gain`. The transistor curves are after calibration, and the model's is fitted with both words at mid code. The gain at the bottom of the span rests on VGEN of only 1.87 mV at tt, 1.27 mV at ss_cold and 3.29 mV at ff_hot, so one op-amp trim step (62 uV) moves the bottom gain by 0.28, 0.41 and 0.16 dB (vgen_floor under Open items).

Past the span the gain keeps rising to its end value and then stays there as VCTL goes up to AVDD, and it never falls as VCTL rises (control_monotonic). The largest AVDD current with VCTL anywhere from AVSS to AVDD is listed as control_supply_current. At tt the gain reaches its end value, 23.4 dB, about 0.2 V above VCREF, and stays there up to AVDD (ctlsweep). The clamp in expctl is soft: the control that reaches the quad is 0.29 V from VCREF when VCTL is 0.30 V from it (model bench at tt), so the clamp mainly limits the current that the control pin draws.

## Frequency response

![Gain against frequency](gain_vs_frequency.png)

The -3 dB bandwidth is 505.3 kHz at tt, 456.2 kHz at ss_cold and 574.5 kHz at ff_hot at the top of the span (bandwidth), and 449.9, 402.9 and 512.3 kHz at the bottom (bandwidth_bottom). It is set by the load resistors RL with the 2 pF load and the pair's own capacitance. The plot is from `make plot-response` (the bandwidth deck at tt, both words at mid code).

## Converter loop

The op-amp and the degenerated device form a loop whose gain is highest at the top of the span. Its gain is measured by Tian's two-injection method at VSRC, so both sides of the break keep their loads, and its phase margin is read at the last unity crossing. On the nominal die the worse end of the span has 72.5, 78.4 and 66.4 degrees at tt, ss_cold and ff_hot (loop_stability) and 12.8, 10.2 and 13.5 dB of gain margin (loop_gain_margin). Over the 16 seeds at the top of the span, with both words at mid code, the phase margin is at least 70.1, 75.5 and 64.6 degrees and the gain margin at least 11.8, 9.2 and 13.0 dB (loopseeds). Above the Miller zero the loop gain flattens at about gm1 (Rz + Rsw - 1/gm6) times the converter's gain, where Rsw is the switch that closes the Miller capacitor after calibration, so that switch is an lvt device that stays under 2 kOhm, and 9.2 pF on the op-amp's non-inverting input hold VGEN against the pair's coupling. A die whose converter sits at its current limit at the top of the span has no loop gain there, and the loopseeds bench then measures it 5 mV at a time lower, where it regulates (two dice at ff_hot, 5 and 15 mV).

## Supply rejection

![PSRR against frequency](psrr_vs_frequency.png)

Supply ripple reaches the output only through the tail current, and then only differentially through the mismatch of the pair and the loads, because the loads return to AVSS and VGEN and the control are referred to AVSS. The differential PSRR from AVDD at the top of the span over the 16 mismatch seeds at tt is 81.9 dB or more at 1 kHz (psrr_1k) and 55.2 dB or more at 100 kHz (psrr_100k), against 40 and 30 dB. The psrr bench holds both trim words at mid code (10000), so psrr_1k and psrr_100k are not figures of a calibrated die. A die whose calibrated GTRIM puts the converter at its current limit at the top of the span rejects AVDD less, because its tail current then follows AVDD. The plot shows the worst seed's curve, from `make plot-psrr`. The nominal die has no mismatch, so its PSRR is the solver's floor, 224 to 283 dB over the plot's band.

## Noise

Noise is estimated from a small-signal .noise analysis (benches/noise.sp, `.options sparse`, both words at mid code), because ngspice has no periodic noise analysis and its devices make no noise in a transient. The estimate therefore leaves out the noise that the calibration clock and the comparator's strobe fold in. After calibration the clock may be stopped, and the comparator and the SAR are then idle, so in operation the estimate misses only what the frozen logic couples in. The poly resistors (res_high_po) make thermal noise in these models and no 1/f noise, so the 1/f noise comes from the MOS devices.

| Figure | Control | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Input-referred density at 1 kHz (noise_1k_top, noise_1k_bottom) | top of the span | 24.81 | 24.44 | 25.45 | nV/rtHz |
| | bottom of the span | 365.5 | 458.2 | 250.4 | nV/rtHz |
| Input-referred, 100 Hz to 10 kHz, rms (noise_band_top, noise_band_bottom) | top of the span | 2.083 | 2.031 | 2.169 | uV |
| | bottom of the span | 36.35 | 45.58 | 24.89 | uV |

At the bottom of the span the gain is -13.5 dB at tt with both words at mid code (model bench, transistor curve), so the output noise, referred back through that gain, gives about 15 times the input-referred noise of the top. An AGC uses the bottom of the span for loud inputs, where this matters least.

## Calibration

![Calibration transient](calibration.png)

During reset CAL is high and both trim words are 10000. The hold switch ties the control side of the quad to VCREF, the two branch currents flow into the comparator's sense resistors, and the op-amp's inputs are shorted together with its output driving a detector (OCMP). After RST_N rises the SAR spends one clock cycle on each bit, from the MSB, for both words at once. It updates the words on the rising edge of CLK, raises STROBE for the low half of the cycle, and reads GCMP and OCMP on the next rising edge. After the fifth decision it holds one cycle, DONE rises, CAL falls, and the words stay frozen until the next reset.

| Event | Clock edge after RST_N rises | Time after RST_N rises |
|---|---|---|
| Reset release synchronised | 1st rising edge | |
| Search started, STROBE in each low half cycle from here | 2nd rising edge | |
| Decisions on GTRIM and OTRIM, MSB first | 3rd to 7th rising edge | |
| DONE high, CAL low, words frozen | 8th rising edge | 7.50 us at every corner (cal_time) |
| Gain within 0.5 dB of its final value at both span ends | | 25.8 us at tt, 30.6 us at ss_cold, 29.1 us at ff_hot (recovery_time, open) |

Hold RST_N low for at least 20 us, after AVDD is up and at every later reset. A shorter reset while the IP runs can end the calibration with the branch imbalance outside +-4 %, because the hold switch has not yet brought the control side to zero. CLK may stop once DONE is high. The gain needs more time than DONE to settle (recovery_time in the table), because the converter loop at the bottom of the span is slow, so an AGC should start its loop at that time, not at DONE.

## Behavioural model

model/oroagc.va is a Verilog-A model of the gain path, built with OpenVAF (`make model`, into build/oroagc.osdi). It models the control clamp, the quad's branch currents IQ (1 -+ u)^2 with their limits, both kIQ sources with separate k values, the triode divider with its delta term, the converter's tail current 2 VGEN / Rs with its limit, the gain core's tanh transfer and its output pole. The model bench fits its parameters at each corner to block simulations of the generator, the converter and the gain core, with both words at mid code, and compares the model with the whole core over the same control sweep. Its ports, equations and parameters are described in the design note on the model (Verilog-A model of the gain path).

The model's agreement with the transistors over the span and its fitted parameters, from the model bench of the same runs (the parameters are printed by the bench and read from its log):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest gain difference over the span, err_db (dB) | 0.1399 | 0.2278 | 0.1545 |
| THD at 100 mVpp out, top of the span, thd_dbc (dBc) | -78.36 | -77.95 | -78.93 |
| IQ (uA) | 2.0232 | 2.0809 | 1.9336 |
| Vov (V) | 0.1783 | 0.1654 | 0.1972 |
| kA | 0.4038 | 0.3764 | 0.4380 |
| kB | 0.4044 | 0.3755 | 0.4486 |
| kB - kA, model_k_balance | 0.0006 | -0.0009 | 0.0106 |
| beta5 R (1/V) | 59.03 | 74.06 | 42.74 |
| delta (mV) | 15.44 | 12.88 | 22.71 |
| Rs (kOhm) | 34.39 | 38.52 | 30.24 |
| Tail current limit (uA) | 12.10 | 11.42 | 12.16 |
| RL (kOhm) | 160.2 | 178.1 | 141.4 |
| n at zero tail, and its square-root and linear terms | 1.416, 0.371, -0.052 | 1.407, 0.468, -0.072 | 1.441, 0.242, -0.028 |
| Cout (fF) | 245.2 | 252.0 | 241.6 |
| VCREF (V) | 0.4523 | 0.5004 | 0.3995 |

The divider's parameters take up what the square law misses in the quad, so R and beta5 are effective values, not the drawn ones. The slope factor n of the gain core is fitted with terms in the square root and in the tail current, because the pair moves from weak toward moderate inversion over the span.

The model's THD comes from the tanh of its gain core alone, so it stands for no distortion of the transistors beyond that. The transistors' own output limits are the next item of work (Output limits, below).

Load the OSDI file before the netlist is read, with `pre_osdi build/oroagc.osdi` in the control section, and give the instance a model card with the printed parameters of the corner:

```
.model agc oroagc vcref=0.4523 iq=2.02e-6 vov=0.178 ...
nagc avdd 0 vinp vinn voutp voutn vctl vcref agc
```

## Output limits

The gain is set by starving the tail current, so the output's full scale falls with the gain while the pair's input range does not grow. The output common mode is half the tail current times RL: 8.7 mV at the bottom of the span and 0.732 V at the top at tt, 6.0 mV and 0.717 V at ss_cold, and 15.3 mV and 0.779 V at ff_hot (recovery bench, final_common_bottom_v and final_common_top_v, with the calibrated words). At the bottom each output can therefore move by only about 18 mV, so 100 mVpp of differential output is only available over the upper part of the span. The pair's own offset reaches the output multiplied by the gain, and a detector or ADC that follows must accept the common mode's whole range. These limits are not yet measured as rows, and they are listed under Open items.

## Area

The generator's three leaves are drawn: expcore is 331 x 407 um (134,670 um2), expdiv 229 x 126 um (28,814 um2) and expctl 71 x 122 um (8,572 um2), from the area figures of `signoff run` on signoff/expcore.toml, expdiv.toml and expctl.toml. The routed SAR's die is 70 x 70 um, 4,900 um2 (sar_area), with 1,244 um2 of cells. The other blocks are not drawn. `make area` (scripts/area_estimate.py) estimates them from their device areas (MOS W x L x m, resistors and MIM capacitors W x L), with the drawn core's ratio of 7.5 between drawn area and device area:

| Block | Device area (um2) | Estimated drawn area (um2) |
|---|---|---|
| bias | 442 | 3,315 |
| opamp | 11,573 | 86,801 |
| vtoi | 327 | 2,454 |
| gaincore | 2,584 | 19,380 |
| comparator | 1,311 | 9,834 |

With the drawn leaves and the SAR's die, the IP comes to about 299,000 um2, of which 121,800 um2 is the estimate for the blocks that are not drawn. These are estimates, not layouts: wiring between the blocks and the guard rings around them are not counted.

![Generator layout](generator_layout.png)

## Logic

The SAR (rtl/sar.sv) is synthesisable SystemVerilog. It passes a self-checking Verilator bench around a model of the trim loop, an Icarus reset test with X on every input during reset (on the RTL and on the flow's synthesised netlist), and the stock OpenROAD flow on sky130_fd_sc_hd at slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) timing corners with a 5 % derate.

| Check | Figure | Limit |
|---|---|---|
| Self-checking bench, failed checks (sar_bench) | 0 | 0 |
| Reset test, unknown output bits (sar_reset) | 0 | 0 |
| Routed block, DRC and routing violations (sar_route) | 0 | 0 |
| Worst setup slack over both corners (sar_setup) | 96.34 ns | at least 0 |
| Worst hold slack over both corners (sar_hold) | 0.123 ns | at least 0 |

STROBE, a clock gated in logic, is constrained as a generated clock on its port, and the comparators' outputs are timed against it.

## Figures at each corner

Every row of the specification and of the project, with its figure at each corner that it names, from the same runs (scripts/results_table.py without --characteristics). The README carries the same table.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| gain_range | at least 30 dB | 35.05 | 37.58 | 30.88 | schematic, generator extracted |
| max_gain | at least 20 dB | 21.86 | 22.1 | 21.4 | schematic, generator extracted |
| db_linearity | at most 1.0 dB | 0.581 | 0.94 | 0.564 | schematic, generator extracted |
| range_40db | at least 40 dB (stretch) | 35.05 | 37.58 | 30.88 | schematic, generator extracted |
| cal_time | at most 10 us | 7.502 | 7.502 | 7.502 | schematic, generator extracted |
| imbalance_trimmed | -4 to 4 % | -1.597 to 0.9694 (16 seeds) | -1.181 to 0.6693 (16 seeds) | -1.235 to 1.28 (16 seeds) | schematic, generator extracted |
| imbalance_untrimmed | printed (stretch) | -5.507 to 4.76 (16 seeds) | -5.824 to 4.493 (16 seeds) | -5.094 to 4.82 (16 seeds) | schematic, generator extracted |
| psrr_1k | at least 40 dB | 81.94 to 114.6 (16 seeds) |  |  | schematic, generator extracted |
| psrr_100k | at least 30 dB | 55.2 to 89.2 (16 seeds) |  |  | schematic, generator extracted |
| bandwidth | at least 100 kHz | 505.3 | 456.2 | 574.5 | schematic, generator extracted |
| supply_current | at most 80 uA | 67.07 |  |  | schematic, generator extracted |
| function_typical | at least 30 dB | 35.31 |  |  | schematic, generator extracted |
| function | at least 30 dB | 35.31 | 37.6 | 31 | schematic, generator extracted |
| loop_stability | at least 60 deg | 72.54 | 78.36 | 66.43 | schematic, generator extracted |
| startup | at most 20 us | 14.66 | 17.31 | 12.24 | schematic, generator extracted |
| model_agreement | at most 0.5 dB | 0.1399 | 0.2278 | 0.1545 | model against schematic, generator extracted |
| thd_model | at most -40 dBc (stretch) | -78.36 | -77.95 | -78.93 | model |
| sar_bench | at most 0 | 0 |  |  | RTL |
| sar_reset | at most 0 | 0 |  |  | RTL and synthesised netlist |
| sar_route | at most 0 | 0 |  |  | routed SAR |
| sar_setup | at least 0 ns | 96.34 |  |  | routed SAR |
| sar_hold | at least 0 ns | 0.123 |  |  | routed SAR |
| control_monotonic | at least 1 | 1 | 1 | 1 | schematic, generator extracted |
| control_supply_current | at most 80 uA | 77.04 | 75.84 | 76.94 | schematic, generator extracted |
| mode_change | -0.3 to 0.3 % | 0.04095 | 0.00918 | 0.1567 | schematic, generator extracted |
| opamp_trimmed_offset | -62 to 62 uV | -32.71 to 36.47 (16 seeds) | -19.79 to 61.86 (16 seeds) | -32.37 to 25.6 (16 seeds) | schematic, generator extracted |
| loop_gain_margin | at least 6 dB | 12.81 | 10.23 | 13.53 | schematic, generator extracted |
| loop_seeds_phase_margin | at least 60 deg | 70.1 to 89.55 (16 seeds) | 75.46 to 80.76 (16 seeds) | 64.57 to 89.3 (16 seeds) | schematic, generator extracted |
| loop_seeds_gain_margin | at least 6 dB | 11.79 to 24.2 (16 seeds) | 9.21 to 12.15 (16 seeds) | 13.01 to 22.04 (16 seeds) | schematic, generator extracted |
| follower_stability | at least 60 deg | 69.01 | 71.25 | 66.82 | schematic, generator extracted |
| shifter_margin | at least 60 deg | 86.1 | 94.91 | 76.77 | schematic, generator extracted |
| return_margin | at least 60 deg | 69.31 | 69.55 | 69.83 | schematic, generator extracted |
| shifter_stability | at most 1.0 dB | 0.06953 | 0 | 0.3566 | schematic, generator extracted |
| return_stability | at most 0.8 | 0.3943 | 0.387 | 0.3918 | schematic, generator extracted |
| m3_headroom | at least 0.25 V | 0.3351 | 0.3595 | 0.2954 | schematic, generator extracted |
| m4_headroom | at least 0.18 V | 0.3046 | 0.3127 | 0.2815 | schematic, generator extracted |
| sink_headroom | at least 0.33 V | 0.5866 | 0.4022 | 0.7878 | schematic, generator extracted |
| recovery_time | at most 10 us | 25.76 | 30.62 | 29.09 | schematic, generator extracted |
| whole_gain_top | 20 to 30 dB | 22.12 | 22.11 | 21.52 | schematic, generator extracted |
| whole_gain_bottom | -25 to -5 dB | -13.2 | -15.49 | -9.479 | schematic, generator extracted |
| sar_area | printed (stretch) | 4900 |  |  | routed SAR |
| noise_1k_top | printed (stretch) | 24.81 | 24.44 | 25.45 | schematic, generator extracted |
| noise_1k_bottom | printed (stretch) | 365.5 | 458.2 | 250.4 | schematic, generator extracted |
| noise_band_top | printed (stretch) | 2.083 | 2.031 | 2.169 | schematic, generator extracted |
| noise_band_bottom | printed (stretch) | 36.35 | 45.58 | 24.89 | schematic, generator extracted |
| bandwidth_bottom | printed (stretch) | 449.9 | 402.9 | 512.3 | schematic, generator extracted |
| model_k_balance | -0.05 to 0.05 | 0.0006 | -0.0009 | 0.0106 | model fit to schematic, generator extracted |

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| core_imbalance_trimmed | -4 to 4 % | -0.5229 to -0.0023 (16 seeds) | -0.5731 to -0.0012 (16 seeds) | -0.5783 to -0.0173 (16 seeds) | extracted layout |
| core_imbalance_untrimmed | printed (stretch) | -5.304 to 6.587 (16 seeds) | -5.282 to 7.014 (16 seeds) | -5.193 to 6.141 (16 seeds) | extracted layout |

## Open items

Every row that is not met and every part of the specification that is not built stands in signoff/pending with its reason:

| Item | Reason |
|---|---|
| oroagc:spec:recovery_time | 30.6 us at ss_cold (25.8 at tt, 29.1 at ff_hot) against 10 us with the generator extracted; the converter loop crosses unity near 20 to 40 kHz at the bottom of the span; the 9.2 pF that now holds VGEN adds about 2.4 us at ff_hot; three attempts are recorded in doc/attempts/recovery-time.md |
| vgen_floor | one 62 uV op-amp trim step moves the bottom gain by 0.28 dB at tt and 0.41 dB at ss_cold (0.16 at ff_hot) against 0.25 dB; VGEN at the bottom is 1.87, 1.27 and 3.29 mV in the fresh-clone run with the generator extracted, held down by M5's triode edge at the top of the span; four attempts are recorded in doc/attempts/vgen-floor.md |
| core_wire_loads | the estimated wire loads of oroagc_core stay on the nets between blocks (VGEN, VSRC, OPOUT, TAIL, the outputs, ISNA, ISNB, VCREF, VBN, VBP), because the blocks are not placed together; the three generator leaves' own nets are extracted, and the other blocks are simulated from their schematics with junction areas |
| range_40db | stretch row, not met: 30.9 dB at ff_hot (35.1 at tt, 37.6 at ss_cold) against 40 dB with the generator extracted; printed, gates nothing |
| gainlin_seeds | make seeds (doc/seeds.md): 1 of 16 seeds at tt misses the line error, 1.18 dB on seed 13; range and maximum gain hold on every seed |
| crossing_ff_cold | make crossings (doc/crossings.md): db_linearity 1.50 dB at ff, 1.9 V, 0 C; at the top of the span VGEN is 192 mV and the converter reaches its current limit (VSRC 176 mV, op-amp output at AVDD), so the top gain compresses; the tail follows 1/(beta5 R Rs) and the fast, low-resistor crossings reach the limit; not mended and not yet a row |
| crossing_ss_hot | make crossings: m3_headroom 0.219 V against 0.25 V at ss, 1.7 V, 70 C; not mended and not yet a row |
| crossing_ss_rc_low | signoff sim loop at the six crossings, this revision: at the top of the span at ss_rc_low and ff_cold the converter sits at its current limit, so the loop has no gain there; the bench measures those ends 15 and 5 mV lower, where the loop regulates, with at least 65 degrees and 13 dB; the limit itself is not mended (doc/crossings.md is from an older revision) |
| ci_cpu_time | .ci/run in a fresh clone of fdeb052 took 14.1 minutes of wall time and 78.8 CPU minutes on 8 cores, under the aim of 100, but the machine ran about 1.6 times faster than for the fresh-clone run of af03596 (a calibration transient 39.8 s against 65.1 s), which took 114.7 CPU minutes with 48 fewer runs, so at that speed this run would take about 130; the 51 calibration transients are about 40 % of the CPU time and the loopseeds bench's 48 runs 9 %; eight attempts are recorded in doc/attempts/ci-cpu-time.md |
| output_limits | the output level for -40 dBc, the output offset and the output common mode against gain (design review H3, H4) are not measured as rows; the datasheet states them only from the design's arithmetic |
| strobe_gating_check | STROBE is a clock gated in logic (searching and not CLK); OpenSTA infers no clock-gating check on that gate, so the flow's slacks do not cover it; one routed run, read by hand, had the enable settle about 0.5 ns before the clock edge at the fast corner; no row checks it |

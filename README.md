# oroagc

oroagc is a dB-linear variable-gain amplifier for the microphone AGC of a hearing wearable, on SKY130 (sky130A) at 1.8 V. A class-AB pseudo-exponential generator turns a control voltage into VGEN, which follows (k + (1 + u)^2) / (k + (1 - u)^2) with k = 0.2. An op-amp and a degenerated device turn VGEN into the tail current of a weak-inversion differential pair, whose gain is proportional to that current. After reset a 5-bit SAR balances the generator's two branches and trims the op-amp's offset, then freezes both words. The design follows "Novel Low-Power High-dB Range CMOS Pseudo-Exponential Cells" (De La Cruz Blas and López-Martín), Section III, Fig. 2(b).

```
 IBIAS ─► bias ─ VBN, VBNC, VBP, VBPC ───────────────────────────────────────────────┐
                                                                                      ▼
 VCTL ─► expgen: expctl (clamp, hold switch) ─ expcore (shifters, quad, kIQ + trim) ─ expdiv (fold, R, M5) ─ VGEN ─► opamp ─► vtoi ─ TAIL ─► gaincore ─► VOUTP/N
         │ VCREF out       ▲ CAL, GTRIM[4:0]                      ▲ OTRIM[4:0]  ◄─ VSRC ─┘              ▲ VINP/N
         └─ ISNA, ISNB (CAL=1) ─► comparator ─ GCMP ─► sar (d_cosim) ◄─ OCMP ─ opamp
                                    ▲ STROBE                  ▲ CLK, RST_N
```

## Results

The figures below come from one `signoff run` of each configuration in signoff/ (oroagc, expcore, expdiv and expctl), on 8 cores, run by `.ci/run` in a fresh clone of fdeb052 (build/signoff/NAME/spec/values.csv, turned into these tables by scripts/results_table.py). In the whole-IP configuration the generator's three leaves (expctl, expcore and expdiv) are simulated from their extracted layouts (capacitance only), which the View column calls "generator extracted", and the other analog blocks (bias, opamp, vtoi, gaincore and comparator) on transistors from their schematics with junction areas and estimated wire loads on the nets between blocks. The model rows compare the Verilog-A model, fitted at each corner, with the same transistor view. The SAR's rows come from its RTL, its synthesised netlist and its routed block. Rows with seeds give the range over the 16 seeds. Every row that is missed, and every row or part that is not built, stands in signoff/pending with its reason. The datasheet (doc/datasheet.md) gives the same figures as minimum, typical and maximum, with the plots.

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

The psrr bench holds both trim words at mid code (10000), so psrr_1k and psrr_100k are not figures of a calibrated die. A die whose calibrated GTRIM puts the converter at its current limit at the top of the span rejects AVDD less, because its tail current then follows AVDD.

Each drawn leaf of the generator on its own, from its extracted layout, in its own configuration. The core runs a 5-bit trim search on DC branch currents with its shifter inputs at an AVSS-referred zero. The divider's row is VGEN's largest departure from the ideal law at both span ends and zero with two bench currents into DA and DB. The control leaf's rows are VCP against VCREF during CAL with VCTL at either rail, and the clamp's two ends (VCP - VCREF in operation with VCTL at AVDD and at AVSS, in mV):

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| core_imbalance_trimmed | -4 to 4 % | -0.5229 to -0.0023 (16 seeds) | -0.5731 to -0.0012 (16 seeds) | -0.5783 to -0.0173 (16 seeds) | extracted layout |
| core_imbalance_untrimmed | printed (stretch) | -5.304 to 6.587 (16 seeds) | -5.282 to 7.014 (16 seeds) | -5.193 to 6.141 (16 seeds) | extracted layout |

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| divider_law | at most 0.8 dB | 0.5373 | 0.5668 | 0.6133 | extracted layout |

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| cal_hold | at most 50 uV | 0.1629 | 0.04878 | 18.7 | extracted layout |
| clamp_high | printed (stretch) | 873.3 | 803.5 | 965.1 | extracted layout |
| clamp_low | printed (stretch) | -398.7 | -433 | -360.6 | extracted layout |

Each leaf passes signoff's DRC, netgen LVS and extraction: expcore is 331 x 407 um (134,670 um2, 112 devices), expdiv 229 x 126 um (28,814 um2, 53 devices) and expctl 71 x 122 um (8,572 um2, 34 devices). Each configuration has planted faults, each caught in the run above. In expcore, trim_lsb_on_dump (the LSB trim unit's drain drawn on AVSS) fails LVS. In expdiv, divider_replica_on_avss (the threshold replica's source drawn on AVSS) fails LVS, and divider_tap_one_unit_low (the replica returned one divider unit below the tap, in layout and schematic) fails divider_law. In expctl, expctl_clamp_well_on_avdd (the high clamp's well drawn on AVDD) fails LVS, and expctl_hold_gate_on_calb (the hold switch's NMOS gate on CAL's complement, in layout and schematic) fails cal_hold. The whole IP has three planted faults: return_to_avss (R's return loses its VGEN/2 term, in the schematic and the drawn divider) fails db_linearity, trim_word_reversed (the trim word reaches the core LSB first) fails model_k_balance, and sar_one_decision_short (the search stops one decision short) fails sar_bench.

The open rows are recovery_time (25.8 to 30.6 us against 10 us) and the stretch row range_40db, each with its attempts under doc/attempts. VGEN at the bottom of the span is 1.87 mV at tt, 1.27 mV at ss_cold and 3.29 mV at ff_hot (gainlin.vgen_bottom_mv), so one op-amp trim step moves the bottom gain by 0.28, 0.41 and 0.16 dB, against an aim of 0.25 dB.

The converter loop's rows come from Tian's two-injection method at VSRC, the op-amp's inverting input, so both sides of the break keep their loads. The phase margin is read at the last unity crossing, so a loop gain that rises back above unity after its first crossing fails. loop_stability and loop_gain_margin take the nominal die at both ends of the span, and the loopseeds bench takes the top of the span on the 16 seeds with both trim words at mid code. Where a die's converter sits at its current limit at the top of the span, its loop has no gain there, so that bench steps the control down by 5 mV at a time until the loop gain at 1 Hz exceeds 40 dB and measures there, and says so in its log. In the run above this happened on two dice at ff_hot (seeds 4 and 14, 5 and 15 mV lower).

![Generator layout](doc/generator_layout.png)

![Gain against control](doc/gain_vs_control.png)

The plots of the datasheet are drawn by scripts under scripts/ (`make plots`, which runs its own `signoff sim` runs into build/plots). The gain plot shows the schematic, extracted and model views at the three corners. The plots were last drawn from the circuits and benches of 4c7dfb0, which fdeb052 leaves unchanged.

### Run time

`.ci/run` in a fresh clone of commit fdeb052 (`make demo`, the tests, then `signoff run` on the four configurations, faults included) took 14.1 minutes of wall time and 78.8 CPU minutes on 8 cores (user and system from /usr/bin/time around `.ci/run`), with nothing else running. Its whole-IP figures are the same to the last digit as those of a `signoff run` of the same circuits in the working tree before that commit. The machine ran this time about 1.6 times faster than in the fresh-clone run of af03596 (a calibration transient took 39.8 s against 65.1 s), which took 114.7 CPU minutes with 48 fewer runs, so at that speed this run would take about 130 CPU minutes. The aim of 30 minutes of wall time holds. The aim of 100 CPU minutes held in this run but not at the slower speed, so it stays listed as open (ci_cpu_time, with its attempts in doc/attempts/ci-cpu-time.md).

Wall time of the runs of each bench in the whole-IP run of the `.ci/run` of fdeb052, summed over its runs from the times of each run's first and last files (each run is one ngspice or tool process at a time, so this is close to its CPU time):

| Bench | Runs | Seconds in all | Seconds a run |
|---|---|---|---|
| calibrate | 51 | 2028 | 39.8 |
| loopseeds | 48 | 429 | 8.9 |
| recovery | 3 | 312 | 104.1 |
| fvfloop | 3 | 270 | 89.8 |
| gainlin | 3 | 206 | 68.8 |
| psrr | 16 | 153 | 9.6 |
| whole | 3 | 144 | 47.9 |
| follower | 3 | 71 | 23.5 |
| sar_flow | 1 | 67 | 67.0 |
| model | 3 | 65 | 21.8 |
| startup | 3 | 59 | 19.5 |
| noise | 3 | 47 | 15.6 |
| loop | 3 | 45 | 15.1 |
| bandwidth | 3 | 44 | 14.7 |
| ctlsweep | 3 | 33 | 10.9 |
| modeshift | 3 | 20 | 6.6 |
| sar_tb | 1 | 13 | 13.1 |
| sar_reset | 1 | 9 | 8.7 |

The whole IP's three planted faults took another 93 s of wall time (gainlin and the model bench at three corners, and sar_tb), and the three leaf configurations about 75 s in all, their faults included. gainlin, ctlsweep and the core's trim search sweep their control through held steps of one transient, since signoff runs ngspice in its HSPICE mode, in which every AC or DC point would start from a cold operating point with gmin stepping (doc/notes/source-stepping-false-points.md). `make seeds` (gainlin over 16 seeds at tt, written to doc/seeds.md) and `make crossings` (each block's shortest bench at six crossing corners, written to doc/crossings.md) stay out of CI for their run time; both records are from a revision before the held sweeps, with only expcore extracted.

## Using the IP

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | Analog supply, 1.7 to 1.9 V |
| DVDD | supply | Logic supply, the same range |
| IBIAS | input | Reference current, 5 uA into the pin |
| VINP, VINN | input | Differential input, DC-coupled, common mode 0.9 V |
| VOUTP, VOUTN | output | Differential output, 2 pF each, common mode rising with gain from AVSS |
| VCTL | input | Gain control, referred to AVSS. Gain rises with VCTL - VCREF over +-0.15 V |
| VCREF | output | Zero of the control, a quiet voltage referred to AVSS (0.45 V at tt, 0.50 V at ss_cold, 0.40 V at ff_hot). Load it with no DC current |
| CLK | input | 1 MHz calibration clock |
| RST_N | input | Active-low reset. Calibration starts when it rises |
| DONE | output | High once both trim words are frozen |

Drive VCTL from a source referred to AVSS (a DAC or a hold capacitor), and read VCREF as its zero. Past the span the gain goes on to its end value and stays there: at tt it is flat at 23.4 dB from about VCREF + 0.2 V up to AVDD and at -20.9 dB near AVSS, and it never falls as VCTL rises (ctlsweep bench). The clamp in expctl is soft and only limits the current that the control pin draws; the gain's ends come from the quad and the converter's limit. The datasheet (doc/datasheet.md) gives the characteristics, the plots and the calibration sequence. Hold RST_N low for at least 20 us, after AVDD is up and at every later reset. A shorter reset while the IP runs can end the calibration with the branch imbalance outside +-4 %, because the hold switch has not yet brought the control side to zero. Calibration ends about 7.5 us after RST_N rises, and CLK may stop once DONE is high.

## Set-up and commands

The project needs the sky130A PDK under $PDK_ROOT, ngspice 45 with vlnggen, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME (platform sky130hd), OpenVAF, Magic, netgen, KLayout with its Python module, Python 3 with pip, and `signoff`, the sign-off command that the project is judged by. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

On a fresh machine, two commands do all the set-up:

```
make demo    # installs requirements.txt with pip, builds the SAR library, draws the generator's three leaves, runs the whole circuit at tt
make test    # the tests, then the model and signoff run on signoff/expcore.toml, expdiv.toml, expctl.toml and oroagc.toml
```

`make demo` prints the gains at both ends of the span, the supply current, the calibration time, the trim words and the imbalance after trim.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a leaf block (the generator in expctl, expcore and expdiv under expgen.sp), and oroagc_core.sp and oroagc.sp above them |
| layout/ | One klayout.db script for each generator leaf (expcore.py, expdiv.py, expctl.py) on the drawing helpers of drawing.py (`make gds`) |
| rtl/ | The SAR and its d_cosim wrapper |
| model/ | The Verilog-A model of the gain path (`make model` builds build/oroagc.osdi with OpenVAF) |
| flow/ | The SAR's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks and the command benches (gainlin, model, recovery, fvfloop, and the SAR's sar_tb, sar_reset and sar_flow) |
| oroagc/ | Measurement code: the dB-linearity extractor, the tone fit, the loop-margin extractor, the model's fits and the shared testbench sources |
| signoff/ | The configurations (oroagc.toml of kind models, and expcore.toml, expdiv.toml and expctl.toml of kind analog, the last two with the corners of leaf_corners.toml), the locked limits and the pending list |
| tests/ | pytest tests, their cases, the SAR's SystemVerilog testbenches (tests/sar) and the planted faults |
| scripts/ | Plots, the seeds and crossings records and the results table |
| doc/ | The datasheet, the design review table, the design notes, the recorded attempts at open rows and the plots |

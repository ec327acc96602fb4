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

Note that the tables and figures of this revision's text are still those of the fresh-clone run of b08717d, in which only expcore was extracted and expdiv and expctl were simulated from their schematics; they have not yet been regenerated from the run with all three leaves extracted (signoff/pending and the design notes give that run's changed figures). The figures below come from one `signoff run` of each configuration in signoff/ (oroagc, expcore, expdiv and expctl) of this revision, on 8 cores, run by `.ci/run` in a fresh clone (build/signoff/NAME/spec/values.csv, turned into these tables by scripts/results_table.py). In the whole-IP configuration the generator's three leaves (expctl, expcore and expdiv) are simulated from their extracted layouts (capacitance only), and the other analog blocks (bias, opamp, vtoi, gaincore and comparator) on transistors from their schematics with junction areas and estimated wire loads on the nets between blocks. The model rows compare the Verilog-A model, fitted at each corner, with the same transistor view. The SAR's rows come from its RTL, its synthesised netlist and its routed block. Rows with seeds give the range over the 16 seeds. Every row that is missed, and every row or part that is not built, stands in signoff/pending with its reason. The datasheet (doc/datasheet.md) gives the same figures as minimum, typical and maximum, with the plots.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| gain_range | at least 30 dB | 34.98 | 36.91 | 31.06 | schematic, expcore extracted |
| max_gain | at least 20 dB | 21.91 | 21.45 | 21.87 | schematic, expcore extracted |
| db_linearity | at most 1.0 dB | 0.601 | 0.812 | 0.794 | schematic, expcore extracted |
| range_40db | at least 40 dB (stretch) | 34.98 | 36.91 | 31.06 | schematic, expcore extracted |
| cal_time | at most 10 us | 7.502 | 7.502 | 7.502 | schematic, expcore extracted |
| imbalance_trimmed | -4 to 4 % | -1.982 to 0.8462 (16 seeds) | -1.743 to 0.6997 (16 seeds) | -3.122 to 0.8573 (16 seeds) | schematic, expcore extracted |
| imbalance_untrimmed | printed (stretch) | -5.763 to 3.122 (16 seeds) | -6.084 to 3.3 (16 seeds) | -5.301 to 2.875 (16 seeds) | schematic, expcore extracted |
| psrr_1k | at least 40 dB | 83.48 to 120.9 (16 seeds) |  |  | schematic, expcore extracted |
| psrr_100k | at least 30 dB | 60.84 to 93.76 (16 seeds) |  |  | schematic, expcore extracted |
| bandwidth | at least 100 kHz | 505.7 | 451.7 | 592.4 | schematic, expcore extracted |
| supply_current | at most 80 uA | 67.01 |  |  | schematic, expcore extracted |
| function_typical | at least 30 dB | 35.2 |  |  | schematic, expcore extracted |
| function | at least 30 dB | 35.2 | 37.14 | 31.06 | schematic, expcore extracted |
| loop_stability | at least 60 deg | 65.52 | 76.72 | 80.62 | schematic, expcore extracted |
| startup | at most 20 us | 12.66 | 16.09 | 9.678 | schematic, expcore extracted |
| model_agreement | at most 0.5 dB | 0.1373 | 0.2114 | 0.2615 | model against schematic, expcore extracted |
| thd_model | at most -40 dBc (stretch) | -78.47 | -76.52 | -79.94 | model |
| sar_bench | at most 0 | 0 |  |  | RTL |
| sar_reset | at most 0 | 0 |  |  | RTL and synthesised netlist |
| sar_route | at most 0 | 0 |  |  | routed SAR |
| sar_setup | at least 0 ns | 96.34 |  |  | routed SAR |
| sar_hold | at least 0 ns | 0.123 |  |  | routed SAR |
| control_monotonic | at least 1 | 1 | 1 | 1 | schematic, expcore extracted |
| control_supply_current | at most 80 uA | 77.06 | 75.86 | 76.97 | schematic, expcore extracted |
| mode_change | -0.3 to 0.3 % | 0.04363 | -0.007075 | 0.1634 | schematic, expcore extracted |
| opamp_trimmed_offset | -62 to 62 uV | -43.31 to 33.19 (16 seeds) | -30.74 to 59.11 (16 seeds) | -86.26 to 8.96 (16 seeds) | schematic, expcore extracted |
| follower_stability | at least 60 deg | 69.01 | 71.29 | 66.82 | schematic, expcore extracted |
| shifter_margin | at least 60 deg | 85.93 | 94.92 | 76.63 | schematic, expcore extracted |
| return_margin | at least 60 deg | 67.49 | 67.33 | 68.52 | schematic, expcore extracted |
| shifter_stability | at most 1.0 dB | 0.06988 | 0 | 0.3596 | schematic, expcore extracted |
| return_stability | at most 0.8 | 0.3421 | 0.348 | 0.3295 | schematic, expcore extracted |
| m3_headroom | at least 0.25 V | 0.3351 | 0.3595 | 0.2959 | schematic, expcore extracted |
| m4_headroom | at least 0.18 V | 0.3047 | 0.3124 | 0.2817 | schematic, expcore extracted |
| sink_headroom | at least 0.33 V | 0.5866 | 0.4018 | 0.7879 | schematic, expcore extracted |
| recovery_time | at most 10 us | 27.07 | 33.3 | 21.09 | schematic, expcore extracted |
| whole_gain_top | 20 to 30 dB | 22.12 | 21.67 | 21.86 | schematic, expcore extracted |
| whole_gain_bottom | -25 to -5 dB | -13.08 | -15.46 | -9.198 | schematic, expcore extracted |
| sar_area | printed (stretch) | 4900 |  |  | routed SAR |
| noise_1k_top | printed (stretch) | 24.77 | 24.88 | 24.76 | schematic, expcore extracted |
| noise_1k_bottom | printed (stretch) | 360.8 | 456.7 | 242.8 | schematic, expcore extracted |
| noise_band_top | printed (stretch) | 2.079 | 2.081 | 2.097 | schematic, expcore extracted |
| noise_band_bottom | printed (stretch) | 35.88 | 45.43 | 24.12 | schematic, expcore extracted |
| bandwidth_bottom | printed (stretch) | 449.9 | 402.9 | 512.3 | schematic, expcore extracted |
| model_k_balance | -0.05 to 0.05 | 0.0006 | -0.0009 | 0.0115 | model fit to schematic, expcore extracted |

The drawn core on its own, from its extracted layout (a 5-bit trim search on DC branch currents, shifter inputs at an AVSS-referred zero):

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| core_imbalance_trimmed | -4 to 4 % | -0.5229 to -0.0023 (16 seeds) | -0.5731 to -0.0012 (16 seeds) | -0.5783 to -0.0173 (16 seeds) | extracted core |
| core_imbalance_untrimmed | printed (stretch) | -5.304 to 6.587 (16 seeds) | -5.282 to 7.014 (16 seeds) | -5.193 to 6.141 (16 seeds) | extracted core |

The core passes Magic and KLayout DRC and netgen LVS, is 331 x 407 um (134,670 um2), and its planted layout fault fails LVS. The whole IP has three planted faults, each caught in the run above: return_to_avss (R's return loses its VGEN/2 term) fails db_linearity, trim_word_reversed (the trim word reaches the core LSB first) fails model_k_balance, and sar_one_decision_short (the search stops one decision short) fails sar_bench.

The open rows are opamp_trimmed_offset (one die at ff_hot ends at -86 uV, beyond the +-1 mV of the trim), recovery_time (27 to 33 us against 10 us) and the stretch row range_40db, each with its attempts under doc/attempts. VGEN at the bottom of the span is 1.9 mV at tt, 1.3 mV at ss_cold and 3.4 mV at ff_hot (gainlin.vgen_bottom_mv), so one op-amp trim step moves the bottom gain by 0.28, 0.41 and 0.16 dB, against an aim of 0.25 dB.

![Gain against control](doc/gain_vs_control.png)

The plots of the datasheet are drawn by scripts under scripts/ (`make plots`, which runs its own `signoff sim` runs into build/plots). The gain plot shows the schematic, extracted and model views at the three corners.

### Run time

`.ci/run` in a fresh clone of commit b08717d, the last commit to change a bench, circuit or configuration (the tests, then both sign-off runs, faults included), took 16.9 minutes of wall time and 106.9 CPU minutes on 8 cores (user and system from /usr/bin/time around `.ci/run`), with nothing else running. Its figures are the ones in the tables above, to the last digit. The same runs take between a third less and a fifth more time as the machine's speed varies: fresh-clone runs of the commits before it, with the same figures, took 12.4 minutes and 77.3 CPU minutes (d8069b2), 13.7 and 82.0 (0772bff) and 15.6 and 95.2 (10d17de), and one local `signoff run` of each configuration took 20.0 minutes and 129.5 CPU minutes. The aim of 30 minutes of wall time holds in all of them. The aim of 100 CPU minutes holds in three of the five, so it is still listed as open (ci_cpu_time, with its attempts in doc/attempts/ci-cpu-time.md).

Wall time of the runs of each bench in the whole-IP run of the `.ci/run` of d8069b2, summed over its runs (each run is one ngspice or tool process, so this is close to its CPU time):

| Bench | Runs | Seconds in all | Seconds a run |
|---|---|---|---|
| calibrate | 51 | 2200 | 43.1 |
| recovery | 3 | 410 | 136.6 |
| fvfloop | 3 | 347 | 115.6 |
| gainlin | 3 | 189 | 62.9 |
| psrr | 16 | 168 | 10.5 |
| whole | 3 | 163 | 54.3 |
| sar_flow | 1 | 77 | 77.2 |
| model | 3 | 76 | 25.4 |
| follower | 3 | 72 | 23.9 |
| startup | 3 | 68 | 22.6 |
| noise | 3 | 50 | 16.8 |
| loop | 3 | 43 | 14.5 |
| ctlsweep | 3 | 42 | 13.8 |
| bandwidth | 3 | 34 | 11.3 |
| modeshift | 3 | 23 | 7.6 |
| sar_tb | 1 | 12 | 12.1 |
| sar_reset | 1 | 7 | 7.2 |

The three planted faults took another 131 s of wall time (gainlin and the model bench at three corners, and sar_tb). gainlin, ctlsweep and the core's trim search sweep their control through held steps of one transient, since signoff runs ngspice in its HSPICE mode, in which every AC or DC point would start from a cold operating point with gmin stepping (doc/notes/source-stepping-false-points.md). `make seeds` (gainlin over 16 seeds at tt, written to doc/seeds.md) and `make crossings` (each block's shortest bench at six crossing corners, written to doc/crossings.md) stay out of CI for their run time; both records are from the revision before the held sweeps.

## Using the IP

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | Analog supply, 1.7 to 1.9 V |
| DVDD | supply | Logic supply, the same range |
| IBIAS | input | Reference current, 5 uA into the pin |
| VINP, VINN | input | Differential input, DC-coupled, common mode 0.9 V |
| VOUTP, VOUTN | output | Differential output, 2 pF each, common mode rising with gain from AVSS |
| VCTL | input | Gain control, referred to AVSS. Gain rises with VCTL - VCREF over +-0.15 V |
| VCREF | output | Zero of the control, a quiet voltage referred to AVSS (0.45 V at tt, 0.49 V at ss_cold, 0.40 V at ff_hot). Load it with no DC current |
| CLK | input | 1 MHz calibration clock |
| RST_N | input | Active-low reset. Calibration starts when it rises |
| DONE | output | High once both trim words are frozen |

Drive VCTL from a source referred to AVSS (a DAC or a hold capacitor), and read VCREF as its zero. Past the span the gain goes on to its end value and stays there: at tt it is flat at 23.4 dB from about VCREF + 0.2 V up to AVDD and at -20.8 dB near AVSS, and it never falls as VCTL rises (ctlsweep bench). The clamp in expctl is soft and only limits the current that the control pin draws; the gain's ends come from the quad and the converter's limit. The datasheet (doc/datasheet.md) gives the characteristics, the plots and the calibration sequence. Hold RST_N low for 20 us after AVDD is up. Calibration ends about 7.5 us after RST_N rises, and CLK may stop once DONE is high.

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
| oroagc/ | Measurement code: the dB-linearity extractor, the tone fit, the model's fits and the shared testbench sources |
| signoff/ | The configurations (oroagc.toml of kind models, and expcore.toml, expdiv.toml and expctl.toml of kind analog, the last two with the corners of leaf_corners.toml), the locked limits and the pending list |
| tests/ | pytest tests, their cases, the SAR's SystemVerilog testbenches (tests/sar) and the planted faults |
| scripts/ | Plots, the seeds and crossings records and the results table |
| doc/ | The datasheet, the design review table, the design notes, the recorded attempts at open rows and the plots |

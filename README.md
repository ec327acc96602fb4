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

The figures below come from one `signoff run signoff/oroagc.toml` and one `signoff run signoff/expcore.toml` of this revision, on 8 cores (build/signoff/NAME/spec/values.csv, turned into these tables by scripts/results_table.py). In the whole-IP configuration every leaf is simulated from its schematic with junction areas and estimated wire loads, except the generator core expcore, which is simulated from its extracted layout (capacitance only). expctl and expdiv are not drawn yet. Nothing comes from the behavioural model, which is not built yet. Rows with seeds give the range over the 16 seeds. Every row that is missed, and every row that is not run, stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| gain_range | at least 30 dB | 34.98 | 36.91 | 31.06 | schematic, expcore extracted |
| max_gain | at least 20 dB | 21.91 | 21.45 | 21.87 | schematic, expcore extracted |
| db_linearity | at most 1.0 dB | 0.601 | 0.809 | 0.794 | schematic, expcore extracted |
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
| model_agreement | at most 0.5 dB | not run |  |  |  |
| thd_model | at most -40 dBc (stretch) | not run |  |  |  |
| sar_bench | at most 0 | not run |  |  |  |
| sar_reset | at most 0 | not run |  |  |  |
| sar_route | at most 0 | not run |  |  |  |
| sar_setup | at least 0 ns | not run |  |  |  |
| sar_hold | at least 0 ns | not run |  |  |  |
| control_monotonic | at least 1 | 1 | 1 | 1 | schematic, expcore extracted |
| control_supply_current | at most 80 uA | 77.06 | 75.86 | 76.97 | schematic, expcore extracted |
| mode_change | -0.3 to 0.3 % | 0.04363 | -0.007075 | 0.1634 | schematic, expcore extracted |
| opamp_trimmed_offset | -62 to 62 uV | -43.31 to 33.19 (16 seeds) | -30.74 to 59.11 (16 seeds) | -86.26 to 8.96 (16 seeds) | schematic, expcore extracted |
| follower_stability | at least 60 deg | 68.99 | 71.31 | 66.8 | schematic, expcore extracted |
| shifter_margin | at least 60 deg | 85.88 | 94.86 | 76.61 | schematic, expcore extracted |
| return_margin | at least 60 deg | 67.49 | 67.33 | 68.52 | schematic, expcore extracted |
| shifter_stability | at most 1.0 dB | 0.06988 | 0 | 0.3596 | schematic, expcore extracted |
| return_stability | at most 0.8 | 0.3421 | 0.348 | 0.3295 | schematic, expcore extracted |
| m3_headroom | at least 0.25 V | 0.3351 | 0.3595 | 0.2959 | schematic, expcore extracted |
| m4_headroom | at least 0.18 V | 0.3047 | 0.3124 | 0.2817 | schematic, expcore extracted |
| sink_headroom | at least 0.33 V | 0.5866 | 0.4018 | 0.7879 | schematic, expcore extracted |
| recovery_time | at most 10 us | 27.07 | 33.3 | 21.09 | schematic, expcore extracted |
| whole_gain_top | 20 to 30 dB | 22.12 | 21.67 | 21.86 | schematic, expcore extracted |
| whole_gain_bottom | -25 to -5 dB | -13.08 | -15.46 | -9.198 | schematic, expcore extracted |

The drawn core on its own, from its extracted layout (a 5-bit trim search on DC branch currents, shifter inputs at an AVSS-referred zero):

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| core_imbalance_trimmed | -4 to 4 % | -0.5229 to -0.0023 (16 seeds) | -0.5731 to -0.0012 (16 seeds) | -0.5783 to -0.0173 (16 seeds) | extracted core |
| core_imbalance_untrimmed | printed (stretch) | -5.304 to 6.587 (16 seeds) | -5.282 to 7.014 (16 seeds) | -5.193 to 6.141 (16 seeds) | extracted core |

The core passes Magic and KLayout DRC and netgen LVS, is 331 x 407 um (134,700 um2), and its planted layout fault fails LVS. The whole-IP planted fault (return_to_avss) moves the line error to 4.1 dB at tt, 5.1 dB at ss_cold and 4.6 dB at ff_hot, and fails db_linearity.

VGEN at the bottom of the span is 1.9 mV at tt, 1.3 mV at ss_cold and 3.4 mV at ff_hot (gainlin.vgen_bottom_mv), so one op-amp trim step is 0.28, 0.41 and 0.16 dB of bottom gain. The gain reaches 0.5 dB of its final value 27.1 us after reset release at tt (33.3 us at ss_cold, 21.1 us at ff_hot, at the bottom of the span; recovery bench), against an aim of 10 us. Both are open (doc/attempts/recovery-time.md, doc/attempts/vgen-floor.md).

The op-amp's offset is read in operation, at zero control once the converter loop has settled. The stage reset opens after the precharge switch of the Miller capacitor, so its kick no longer biases the decisions, and a half-size tail unit moves by one segment between CAL and operation, so the binary search leaves the residual centred on zero. The row holds over 16 seeds at tt and ss_cold. At ff_hot one die (seed 15) has an offset beyond the ±1 mV of the trim and is left at -86 uV, so opamp_trimmed_offset is open (doc/attempts/opamp-trimmed-offset.md). The comparator's tail is a long device with 18 fF on each output, so it integrates its input for a few ns before it regenerates; with a minimum-length tail one die at ff_hot missed imbalance_trimmed (doc/notes/comparator-regeneration.md). The quad's followers, the level shifters and the return follower are each judged by their loop gain, opened inside the netlist that the bench simulates (fvfloop bench).

![Gain against control at tt](doc/gain_vs_control.png)

The gain plot is drawn by scripts/plot_gain.py from a gainlin sweep (`make plots`); the committed one is from the first cut and is not redrawn for this revision. The layout of the drawn core is below, drawn by scripts/plot_layout.py (`make layout-plot`).

![expcore layout](doc/expcore_layout.png)

### Run time

One `signoff run signoff/expcore.toml -j 8` and one `signoff run signoff/oroagc.toml -j 8` of this revision, on this machine with nothing else running, took 21.0 minutes of wall time and 117.9 CPU minutes in all (`/usr/bin/time` around each run), faults included. That is under the aim of 30 minutes of wall time but past the aim of 100 CPU minutes, which is listed as open (ci_cpu_time). The transients let ngspice choose its step between the clock and strobe edges up to 100 ns, stop the clock once DONE is high and solve with KLU; ctlsweep and fvfloop keep the default solver (doc/notes/ctlsweep-false-operating-point.md).

The CPU time of one run of each bench at tt, from `/usr/bin/time` around `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`, four benches at a time on 8 cores, and how many runs of it `signoff run` makes:

| Bench | CPU s at tt | Runs in `signoff run` |
|---|---|---|
| calibrate | 77.5 | 51 (the nominal die and 16 seeds at each corner) |
| ctlsweep | 353.0 | 3 |
| gainlin | 270.2 | 6 (3, and 3 more for the planted fault) |
| recovery | 161.8 | 3 |
| fvfloop | 155.6 | 3 |
| whole | 81.8 | 3 |
| startup | 39.9 | 3 |
| follower | 33.6 | 3 |
| loop | 19.9 | 3 |
| psrr | 17.0 | 16 |
| bandwidth | 11.3 | 3 |
| trim (expcore) | 10.2 | 48 (16 seeds at each corner) |
| modeshift | 9.9 | 3 |

In the whole-IP run above, the 51 calibration transients took 2573 s of run time summed over their runs (about 40 % of its CPU time), the three ctlsweep runs 1168 s and the three gainlin runs 624 s, with as much again for the planted fault's gainlin runs (each run's time from its folder's file times). Every point of the AC sweeps in ctlsweep and gainlin finds its operating point afresh through gmin stepping, which is where their time goes. `make seeds` (gainlin over 16 seeds at tt, written to doc/seeds.md) and `make crossings` (each block's shortest bench at six crossing corners, written to doc/crossings.md) stay out of CI for their run time.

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
make demo    # installs requirements.txt with pip, builds the SAR library, runs the whole circuit at tt
make test    # the tests, then signoff run on signoff/expcore.toml and signoff/oroagc.toml (about 21 minutes on 8 cores)
```

`make demo` prints the gains at both ends of the span, the supply current, the calibration time, the trim words and the imbalance after trim.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a leaf block (the generator in expctl, expcore and expdiv under expgen.sp), and oroagc_core.sp and oroagc.sp above them |
| layout/ | The klayout.db script that draws expcore (`make gds`) |
| rtl/ | The SAR and its d_cosim wrapper |
| model/ | The Verilog-A model of the gain path (`make model` builds build/oroagc.osdi with OpenVAF) |
| flow/ | The SAR's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks and the command benches (gainlin, model, recovery, fvfloop, and the SAR's sar_tb, sar_reset and sar_flow) |
| oroagc/ | Measurement code: the dB-linearity extractor, the tone fit, the model's fits and the shared testbench sources |
| signoff/ | Both configurations (oroagc.toml, kind models, and expcore.toml, kind analog), the locked limits and the pending list |
| tests/ | pytest tests, their cases, the SAR's SystemVerilog testbenches (tests/sar) and the planted faults |
| scripts/ | Plots, the seeds and crossings records and the results table |
| doc/ | The datasheet, the design review table, the design notes, the recorded attempts at open rows and the plots |

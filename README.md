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
| gain_range | at least 30 dB | 35.73 | 38.27 | 31.48 | schematic, expcore extracted |
| max_gain | at least 20 dB | 21.9 | 21.44 | 21.87 | schematic, expcore extracted |
| db_linearity | at most 1.0 dB | 0.738 | 0.989 | 0.863 | schematic, expcore extracted |
| range_40db | at least 40 dB (stretch) | 35.73 | 38.27 | 31.48 | schematic, expcore extracted |
| cal_time | at most 10 us | 7.502 | 7.502 | 7.502 | schematic, expcore extracted |
| imbalance_trimmed | -4 to 4 % | -1.335 to 1.492 (16 seeds) | -1.391 to 0.4106 (16 seeds) | -2.927 to 1.717 (16 seeds) | schematic, expcore extracted |
| imbalance_untrimmed | printed (stretch) | -5.765 to 3.123 (16 seeds) | -6.093 to 3.298 (16 seeds) | -5.303 to 2.875 (16 seeds) | schematic, expcore extracted |
| psrr_1k | at least 40 dB | 83.26 to 105.1 (16 seeds) |  |  | schematic, expcore extracted |
| psrr_100k | at least 30 dB | 62.25 to 90.23 (16 seeds) |  |  | schematic, expcore extracted |
| bandwidth | at least 100 kHz | 505.8 | 451.7 | 592.6 | schematic, expcore extracted |
| supply_current | at most 80 uA | 66.65 |  |  | schematic, expcore extracted |
| function_typical | at least 30 dB | 35.92 |  |  | schematic, expcore extracted |
| function | at least 30 dB | 35.92 | 38.52 | 31.48 | schematic, expcore extracted |
| loop_stability | at least 60 deg | 69.27 | 82.73 | 81.97 | schematic, expcore extracted |
| startup | at most 20 us | 12.98 | 16.43 | 10.06 | schematic, expcore extracted |
| model_agreement | at most 0.5 dB | not run |  |  |  |
| thd_model | at most -40 dBc (stretch) | not run |  |  |  |
| sar_bench | at most 0 | not run |  |  |  |
| sar_reset | at most 0 | not run |  |  |  |
| sar_route | at most 0 | not run |  |  |  |
| sar_setup | at least 0 ns | not run |  |  |  |
| sar_hold | at least 0 ns | not run |  |  |  |
| control_monotonic | at least 1 | 1 | 1 | 1 | schematic, expcore extracted |
| control_supply_current | at most 80 uA | 76.74 | 75.54 | 76.65 | schematic, expcore extracted |
| mode_change | -0.3 to 0.3 % | 0.04363 | 0.01 | 0.1634 | schematic, expcore extracted |
| opamp_trimmed_offset | -62 to 62 uV | -213.6 to -96.52 (16 seeds) | -205.3 to -127.4 (16 seeds) | -260.6 to -63.87 (16 seeds) | schematic, expcore extracted |
| follower_stability | at least 60 deg | 68.99 | 71.3 | 66.8 | schematic, expcore extracted |
| shifter_margin | at least 60 deg | 85.88 | 94.85 | 76.61 | schematic, expcore extracted |
| return_margin | at least 60 deg | 67.49 | 67.33 | 68.52 | schematic, expcore extracted |
| shifter_stability | at most 1.0 dB | 0.06988 | 0 | 0.3595 | schematic, expcore extracted |
| return_stability | at most 0.8 | 0.3421 | 0.348 | 0.3295 | schematic, expcore extracted |
| m3_headroom | at least 0.25 V | 0.3351 | 0.3595 | 0.2959 | schematic, expcore extracted |
| m4_headroom | at least 0.18 V | 0.3047 | 0.3124 | 0.2817 | schematic, expcore extracted |
| sink_headroom | at least 0.33 V | 0.5866 | 0.4018 | 0.7879 | schematic, expcore extracted |
| recovery_time | at most 10 us | 27.97 | 37.08 | 21.05 | schematic, expcore extracted |
| whole_gain_top | 20 to 30 dB | 22.09 | 21.69 | 21.86 | schematic, expcore extracted |
| whole_gain_bottom | -25 to -5 dB | -13.83 | -16.82 | -9.622 | schematic, expcore extracted |

The drawn core on its own, from its extracted layout (a 5-bit trim search on DC branch currents, shifter inputs at an AVSS-referred zero):

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| core_imbalance_trimmed | -4 to 4 % | -0.5229 to -0.0023 (16 seeds) | -0.5731 to -0.0012 (16 seeds) | -0.5783 to -0.0173 (16 seeds) | extracted core |
| core_imbalance_untrimmed | printed (stretch) | -5.304 to 6.587 (16 seeds) | -5.282 to 7.014 (16 seeds) | -5.193 to 6.141 (16 seeds) | extracted core |

The core passes Magic and KLayout DRC and netgen LVS, is 331 x 407 um (134,700 um2), and its planted layout fault fails LVS. The whole-IP planted fault (return_to_avss) moves the line error to 4.1 dB at tt, 5.1 dB at ss_cold and 4.6 dB at ff_hot, and fails db_linearity.

VGEN at the bottom of the span is 1.9 mV at tt, 1.3 mV at ss_cold and 3.4 mV at ff_hot (gainlin.vgen_bottom_mv), so one op-amp trim step is 0.28, 0.41 and 0.16 dB of bottom gain. The gain reaches 0.5 dB of its final value 28.0 us after reset release at tt (37.1 us at ss_cold, 21.0 us at ff_hot, at the bottom of the span; recovery bench), against an aim of 10 us. Both are open (doc/attempts/recovery-time.md, doc/attempts/vgen-floor.md).

The op-amp's offset is read in operation, at zero control once the converter loop has settled. Every die is left about 180 uV off, the nominal one included, and some seeds end at a rail of the op-amp's trim, so opamp_trimmed_offset is open. The quad's followers, the level shifters and the return follower are each judged by their loop gain, opened inside the netlist that the bench simulates (fvfloop bench).

![Gain against control at tt](doc/gain_vs_control.png)

The gain plot is drawn by scripts/plot_gain.py from a gainlin sweep (`make plots`); the committed one is from the first cut and is not redrawn for this revision. The layout of the drawn core is below, drawn by scripts/plot_layout.py (`make layout-plot`).

![expcore layout](doc/expcore_layout.png)

### Run time

Two `.ci/run` of this revision in fresh clones took 20.7 and 21.6 minutes of wall time and 109.8 and 124.5 CPU minutes on 8 cores (`time` around each run, with other simulations sharing the machine), past the aim of 100 CPU minutes, which is listed as open. One `signoff run signoff/oroagc.toml -j 6` on its own took 19.2 minutes and 95.5 CPU minutes, faults included. The 48 calibration transients now run 10 us longer, so that the op-amp's offset is read once the converter loop has settled, and the fvfloop bench is new. The CPU time of a single run of each bench, from `/usr/bin/time` around `signoff sim signoff/oroagc.toml BENCH --corner CORNER --samples 0` at tt, ss_cold and ff_hot:

| Bench | CPU s at tt / ss_cold / ff_hot |
|---|---|
| calibrate, one seed | 9.3 / 8.3 / 8.0 |
| whole | 25.9 / 22.7 / 24.0 |
| gainlin | 24.3 / 24.7 / 22.2 |
| recovery | 41.4 / 40.5 / 39.2 |
| ctlsweep | 24.0 / 28.7 / 25.1 |
| startup | 7.5 / 5.7 / 5.2 |
| psrr, one seed | 2.4 / 2.7 / 2.2 |
| bandwidth | 1.9 / 2.1 / 1.9 |
| loop | 2.3 / 2.9 / 2.5 |
| modeshift | 2.0 / 2.0 / 1.6 |
| follower | 3.7 / 3.8 / 3.4 |

The fvfloop bench is not in this table, since it was not timed on its own. These single-bench times were taken on the circuits before the level shifters grew and before the reset release moved to 10 us, so the calibrating benches now take a little longer. `make seeds` (gainlin over 16 seeds at tt, written to doc/seeds.md) and `make crossings` (each block's shortest bench at six crossing corners, written to doc/crossings.md) stay out of CI for their run time.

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

Drive VCTL from a source referred to AVSS (a DAC or a hold capacitor), and read VCREF as its zero. Past VCREF +-0.25 V the control is clamped and the gain stays at its end value. Hold RST_N low for 20 us after AVDD is up. Calibration ends about 7.5 us after RST_N rises, and CLK may stop once DONE is high.

## Set-up and commands

The project needs the sky130A PDK under $PDK_ROOT, ngspice 45 with vlnggen, Verilator, Python 3 with pip, and `signoff`, the sign-off command that the project is judged by. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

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
| benches/ | ngspice decks and the command bench gainlin |
| oroagc/ | Measurement code: the dB-linearity extractor and the tone fit |
| signoff/ | Both configurations (oroagc.toml, kind models, and expcore.toml, kind analog), the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| scripts/ | Plots, the seeds and crossings records and the results table |
| doc/ | The design review table, the design notes, the recorded attempts at open rows and the plots |

# oroagc

oroagc is a dB-linear variable-gain amplifier for the microphone AGC of a hearing wearable, on SKY130 (sky130A) at 1.8 V. A class-AB pseudo-exponential generator turns a control voltage into VGEN, which follows (k + (1 + u)^2) / (k + (1 - u)^2) with k = 0.2. An op-amp and a degenerated device turn VGEN into the tail current of a weak-inversion differential pair, whose gain is proportional to that current. After reset a 5-bit SAR balances the generator's two branches and trims the op-amp's offset, then freezes both words. The design follows "Novel Low-Power High-dB Range CMOS Pseudo-Exponential Cells" (De La Cruz Blas and López-Martín), Section III, Fig. 2(b).

```
 IBIAS ─► bias ─ VBN, VBNC, VBP, VBPC ───────────────────────────────────────────────┐
                                                                                      ▼
 VCTL ─► expgen: clamp, hold switch, quad, kIQ + trim, fold mirrors, R, M5 ─ VGEN ─► opamp ─► vtoi ─ TAIL ─► gaincore ─► VOUTP/N
         │ VCREF out       ▲ CAL, GTRIM[4:0]                      ▲ OTRIM[4:0]  ◄─ VSRC ─┘              ▲ VINP/N
         └─ ISNA, ISNB (CAL=1) ─► comparator ─ GCMP ─► sar (d_cosim) ◄─ OCMP ─ opamp
                                    ▲ STROBE                  ▲ CLK, RST_N
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), taken from one `signoff run signoff/oroagc.toml`, whose table is build/signoff/oroagc/spec/table.md. Rows with 16 seeds give the worst seed. Nothing here comes from an extracted layout or from the behavioural model, neither of which exists yet. The first cut is designed at tt. The slow and fast corners are printed as they stand, and each miss is listed in signoff/pending.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain range over the span, 1 kHz | at least 30 dB | 32.5 dB | 34.5 dB | 16.7 dB | gainlin |
| Maximum gain, 1 kHz | at least 20 dB | 22.6 dB | 22.0 dB | 18.7 dB | gainlin |
| dB-linearity error | within +-1.0 dB | 0.75 dB | 1.07 dB | 1.38 dB | gainlin |
| Widest range within 1 dB of a line (stretch) | at least 40 dB | 32.5 dB | 33.0 dB | 15.0 dB | gainlin |
| Gain step between the span's ends, whole circuit with the SAR | at least 30 dB | 33.5 dB | 102.7 dB (see below) | 16.9 dB | whole |
| AVDD current at maximum gain | below 80 uA | 60.1 uA | | | whole |
| Calibration time from reset release | at most 10 us | 7.50 us | 7.50 us | 7.50 us | calibrate |
| Branch imbalance after trim, 16 seeds | within +-4% | -1.67% | -1.18% | -1.76% | calibrate |
| Branch imbalance before trim, 16 seeds (printed) | none | -6.1% | -6.2% | -3.4% | calibrate |
| Differential PSRR from AVDD at 1 kHz, 16 seeds | at least 40 dB | 85.8 dB | | | psrr |
| Differential PSRR from AVDD at 100 kHz, 16 seeds | at least 30 dB | 75.8 dB | | | psrr |
| -3 dB bandwidth at maximum gain | at least 100 kHz | 512 kHz | 455 kHz | 551 kHz | bandwidth |
| Converter loop phase margin, worse span end | at least 60 deg | 75 deg | 82 deg | 74 deg | loop |
| Tail current within 1% after AVDD reaches 95% | at most 20 us | 13.4 us | 15.4 us | 10.9 us | startup |

At ss_cold the whole bench's gain at the bottom of the span falls to almost nothing, so its 103 dB step is no proof of function there. At ff_hot the replica's delta no longer matches M5's threshold and the range shrinks. Both are corner work that follows this first cut.

![Gain against control at tt](doc/gain_vs_control.png)

The plot is the gainlin sweep of the same run at tt, drawn by scripts/plot_gain.py (`make plots` makes it afresh from a new gainlin run).

The project's own rows, at tt: the gain never falls as VCTL sweeps from AVSS to AVDD, and AVDD current peaks at 68 uA (ctlsweep). The branch balance moves by 0.04% when CAL falls (modeshift). Neither follower peaks by more than 0.06 dB (follower). The op-amp's offset left after trim reaches 153 uV on the worst of 16 seeds against one trim step of 62 uV (calibrate), so that row is open.

## Using the IP

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | Analog supply, 1.7 to 1.9 V |
| DVDD | supply | Logic supply, the same range |
| IBIAS | input | Reference current, 5 uA into the pin |
| VINP, VINN | input | Differential input, DC-coupled, common mode 0.9 V |
| VOUTP, VOUTN | output | Differential output, 2 pF each, common mode rising with gain from AVSS |
| VCTL | input | Gain control, referred to AVSS. Gain rises with VCTL - VCREF over +-0.15 V |
| VCREF | output | Zero of the control, a quiet voltage near 0.44 V referred to AVSS. Load it with no DC current |
| CLK | input | 1 MHz calibration clock |
| RST_N | input | Active-low reset. Calibration starts when it rises |
| DONE | output | High once both trim words are frozen |

Drive VCTL from a source referred to AVSS (a DAC or a hold capacitor), and read VCREF as its zero. Past VCREF +-0.25 V the control is clamped and the gain stays at its end value. Hold RST_N low for 20 us after AVDD is up. Calibration ends about 7.5 us after RST_N rises, and CLK may stop once DONE is high.

## Set-up and commands

The project needs the sky130A PDK under $PDK_ROOT, ngspice 45 with vlnggen, Verilator, Python 3 with pip, and `signoff`, the sign-off command that the project is judged by. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

On a fresh machine, two commands do all the set-up:

```
make demo    # installs requirements.txt with pip, builds the SAR library, runs the whole circuit at tt
make test    # the tests, then signoff run on signoff/oroagc.toml (about 15 minutes on 8 cores)
```

`make demo` prints the gains at both ends of the span, the supply current, the calibration time, the trim words and the imbalance after trim.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and oroagc_core.sp and oroagc.sp above them |
| rtl/ | The SAR and its d_cosim wrapper |
| benches/ | ngspice decks and the command bench gainlin |
| oroagc/ | Measurement code: the dB-linearity extractor and the tone fit |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| scripts/ | The plot of the gain curve |
| doc/ | The design review table, the design notes and the gain plot |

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

Unless a figure says otherwise, it comes from one `signoff run signoff/oroagc.toml` and one `signoff run signoff/expcore.toml` of this revision (build/signoff/NAME/spec/values.csv). In the whole-IP runs every analog leaf is simulated on transistors from its schematic, with junction areas and estimated wire loads, except the generator core expcore, which is simulated from its extracted layout (capacitance only). The other generator leaves, expctl and expdiv, are not drawn yet, so the rows that the specification states with the generator extracted have only expcore extracted. Figures marked model come from the Verilog-A model with the parameters that the model bench fits at the same corner. The SAR is co-simulated from its RTL.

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
| RST_N low after AVDD is up | 20 | | | us |

## Characteristics

Min and max are taken over tt, ss_cold and ff_hot and, for the rows with a mismatch run, over its 16 seeds. Typ is tt (the nominal die, or the seeds' range where the row is judged on seeds). A row that the specification states at tt alone has one corner.

CHARACTERISTICS

The drawn generator core on its own, from its extracted layout (a 5-bit trim search on DC branch currents, both shifter inputs at an AVSS-referred zero):

CORE_CHARACTERISTICS

The gain range, line error and the widest range within 1 dB (the stretch row range_40db) come from a control sweep of 31 points over the span after a calibration transient. The gain at each control point is read from a step of +-0.5 mV on the input, held long enough to settle, and the bench checks it against an AC analysis at 1 kHz at both ends of the span (within 0.01 dB). The output pole lies near 500 kHz, so the two are the same gain.

## Gain control

![Gain against control](gain_vs_control.png)

GAIN_TEXT

Past the span the gain keeps rising to its end value and then stays there as VCTL goes up to AVDD, and it never falls as VCTL rises (control_monotonic). The largest AVDD current with VCTL anywhere from AVSS to AVDD is listed as control_supply_current. The clamp in expctl is soft: its devices begin to conduct beyond the span, and the gain's own end comes from the quad, where one branch turns off.

## Frequency response

![Gain against frequency](gain_vs_frequency.png)

BANDWIDTH_TEXT

## Supply rejection

![PSRR against frequency](psrr_vs_frequency.png)

PSRR_TEXT

## Noise

Noise is estimated from a small-signal .noise analysis (benches/noise.sp, `.options sparse`, both words at mid code), because ngspice has no periodic noise analysis and its devices make no noise in a transient. The estimate therefore leaves out the noise that the calibration clock and the comparator's strobe fold in. After calibration the clock may be stopped, and the comparator and the SAR are then idle, so in operation the estimate misses only what the frozen logic couples in. The poly resistors (res_high_po) make thermal noise in these models and no 1/f noise, so the 1/f noise comes from the MOS devices.

NOISE_TABLE

## Calibration

![Calibration transient](calibration.png)

During reset CAL is high and both trim words are 10000. The hold switch ties the control side of the quad to VCREF, the two branch currents flow into the comparator's sense resistors, and the op-amp's inputs are shorted together with its output driving a detector (OCMP). After RST_N rises the SAR spends one clock cycle on each bit, from the MSB, for both words at once. It updates the words on the rising edge of CLK, raises STROBE for the low half of the cycle, and reads GCMP and OCMP on the next rising edge. After the fifth decision it holds one cycle, DONE rises, CAL falls, and the words stay frozen until the next reset.

| Event | Clock edge after RST_N rises | Time |
|---|---|---|
| Reset release synchronised | 1st rising edge | 0.5 us |
| Decisions on GTRIM and OTRIM, MSB first | 2nd to 6th rising edge | |
| DONE high, CAL low, words frozen | 8th rising edge | CAL_TIME |
| Gain within 0.5 dB of its final value at both span ends | | RECOVERY |

Hold RST_N low for 20 us after AVDD is up. CLK may stop once DONE is high. The gain needs more time than DONE to settle (recovery_time in the table), because the converter loop at the bottom of the span is slow, so an AGC should start its loop at that time, not at DONE.

## Behavioural model

model/oroagc.va is a Verilog-A model of the gain path, built with OpenVAF (`make model`, into build/oroagc.osdi). It models the control clamp, the quad's branch currents IQ (1 -+ u)^2 with their limits, both kIQ sources with separate k values, the triode divider with its delta term, the converter's tail current 2 VGEN / Rs with its limit, the gain core's tanh transfer and its output pole. The model bench fits its parameters at each corner to block simulations of the generator, the converter and the gain core, with both words at mid code, and compares the model with the whole core over the same control sweep. Its ports, equations and parameters are described in the design note on the model (Verilog-A model of the gain path).

MODEL_TABLE

The model's THD comes from the tanh of its gain core alone, so it stands for no distortion of the transistors beyond that. The transistors' own output limits are the next item of work (Output limits, below).

Load the OSDI file before the netlist is read, with `pre_osdi build/oroagc.osdi` in the control section, and give the instance a model card with the printed parameters of the corner:

```
.model agc oroagc vcref=0.4472 iq=2.02e-6 vov=0.178 ...
nagc avdd 0 vinp vinn voutp voutn vctl vcref agc
```

## Output limits

The gain is set by starving the tail current, so the output's full scale falls with the gain while the pair's input range does not grow. At the bottom of the span each output can move only by the tail current times RL, about 17 mV at tt, so 100 mVpp of differential output is only available over the upper part of the span. The pair's own offset reaches the output multiplied by the gain, and the output common mode rises with the gain from near AVSS to about 0.8 V. These limits are not yet measured as rows, and they are listed under Open items.

## Area

AREA_TEXT

## Logic

The SAR (rtl/sar.sv) is synthesisable SystemVerilog. It passes a self-checking Verilator bench around a model of the trim loop, an Icarus reset test with X on every input during reset (on the RTL and on the flow's synthesised netlist), and the stock OpenROAD flow on sky130_fd_sc_hd at slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) timing corners with a 5 % derate.

LOGIC_TABLE

## Open items

Every row that is not met and every part of the specification that is not built stands in signoff/pending with its reason:

OPEN_ITEMS

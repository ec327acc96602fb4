# Converter loop: a gain plateau above unity on mismatched dice

## Cause

Above the op-amp's Miller zero the converter loop's gain flattens at about gm1 (Rz + Rsw - 1/gm6) times the converter's own gain, where Rsw is the on-resistance of the transmission gate that closes the Miller capacitor after calibration. Its phase passes -180 degrees near 5 MHz, because the pair's 5 pF of input capacitance on VSRC and the op-amp's output pole add their lag there. The gate was two minimum devices at OUT, which sits near 0.8 V at the top of the span. At ss_cold both halves were near threshold with body effect, and Rsw ranged from 3.9 to 90 kOhm over the 16 mismatch dice (25.5 kOhm on the nominal die) against 115 kOhm of Rz and 75 kOhm of 1/gm6. On the worst die (seed 5, 90 kOhm) the excess of Rz + Rsw over 1/gm6 was twice the nominal die's, which lifted the plateau above 0 dB.

With both words at mid code the nominal die had 2.37 dB of gain margin at ss_cold (8.08 dB at tt and 12.60 dB at ff_hot). Over 16 seeds at ss_cold the gain margin ranged from -3.93 to 5.89 dB, and seed 5's loop gain stayed above unity up to 13.5 MHz (phase margin -106.8 degrees at its last unity crossing). In a transient of seed 5 with the loop closed, VSRC held 56.5 mV peak to peak before any disturbance, and seed 7 still held 34.3 mV 8 to 12 us after a 200 nA, 300 ns pulse into VSRC.

The loop bench had broken the loop at the converter's gate with an inductor and read the phase margin at the first unity crossing, on the nominal die only. The break left the gate's capacitance off the op-amp's output, and the first crossing never sees a plateau that rises back above unity.

## Fix

- The switch is an nfet_01v8_lvt of W=4 beside a W=4 pfet_01v8, so Rsw is 0.8 to 1.8 kOhm over the same dice at ss_cold.
- Rz is five w=0.35 l=17 segments instead of l=20, 1.05 to 1.35 times 1/gm6 over the corners, which lowers the plateau by the excess it removes.
- A shorter Rz moves the zero up and takes its phase lead from the crossing at the top of the span, which left 57 degrees at ff_hot. Part of that lag comes from VGEN itself, which moved with VSRC at -11 dB near the crossing through the pair's shared sources. Four MIM plates (9.2 pF) on the op-amp's INP hold VGEN and bring the phase margin at ff_hot back to 66.4 degrees. A larger Miller capacitor would have done the same, but it slowed the converter loop after the generator's late start and pushed startup past 20 us at ss_cold.
- The current limiter's arrays in vtoi carry mult equal to m. With m alone each 13- or 26-unit array drew one unit's mismatch, and on one die at ss_cold the limit fell to 4.30 uA, against 5.85 uA on the nominal die and below the 4.35 uA that this die draws at the top of the span. Its loop then had no gain there.

The loop is now measured by Tian's two-injection method between VSRC and the op-amp's inverting input, so both ends keep their loads, and the phase margin is read at the last unity crossing. The bench loopseeds runs the top of the span on 16 seeds at tt, ss_cold and ff_hot with both words at mid code. Where a die's converter sits at its current limit at the top of the span, its loop has no gain there, so the bench steps the control down by 5 mV at a time until the loop gain at 1 Hz exceeds 40 dB and measures there. Two dice at ff_hot (seeds 4 and 14) need 5 and 15 mV.

| Figure | Before, tt | Before, ss_cold | Before, ff_hot | After, tt | After, ss_cold | After, ff_hot |
|---|---|---|---|---|---|---|
| Phase margin, nominal die, worse end (deg) | 71.99 | 89.71 | 63.88 | 72.54 | 78.36 | 66.43 |
| Gain margin, nominal die, worse end (dB) | 8.08 | 2.37 | 12.60 | 12.81 | 10.23 | 13.53 |
| Phase margin over 16 seeds, top of the span (deg) | 67.64 to 75.41 | -106.8 to 100.4 | 62.47 to 79.28 | 70.10 to 89.55 | 75.46 to 80.76 | 64.57 to 89.30 |
| Gain margin over 16 seeds, top of the span (dB) | 6.95 to 9.69 | -3.93 to 5.89 | 11.50 to 14.96 | 11.79 to 24.20 | 9.21 to 12.15 | 13.01 to 22.04 |

The same transients on seeds 5 and 7 at ss_cold ring down to under 2 uV peak to peak on VSRC. At the six crossing corners the nominal die keeps at least 65.1 degrees and 8.1 dB, the least at ss_rc_low and ff_rc_high. At ff_cold and ss_rc_low the converter sits at its current limit at the top of the span, and the loop is measured 5 and 15 mV lower.

Figures in this note are from the schematic with the generator extracted, words at mid code. The "before" columns are from the loop and loopseeds benches of this revision run on the previous op-amp and converter (`signoff sim signoff/oroagc.toml loop --corner tt,ss_cold,ff_hot` and `... loopseeds --corner CORNER --samples 16` in a copy of the project with those two files restored). The "after" columns are from the `.ci/run` of fdeb052 in a fresh clone (the results tables), and the crossings from `signoff sim signoff/oroagc.toml loop` at the six crossing corners on 4c7dfb0. Rsw was read from the switch devices' gds at the loop's operating point. The transients were one-off decks, not kept in the project, made from the loopseeds runs of seeds 5 and 7: the loop closed, the control at the top of the span, and a 200 nA pulse of 300 ns into VSRC at 10 us.

# ctlsweep: a false operating point below the span

## Cause

With `.options klu` in the ctlsweep deck, control_monotonic failed at ss_cold: at VCTL = 0.33 V, below the span where the converter carries about 32 nA, the gain read -101 dB between -18.8 and -12.1 dB. The operating point there had the gain core's tail node at 12.7 mV, with the gain core's pair cut off. The default solver gives 1.22 V there and -16.7 dB, and every other node (VGEN, the op-amp's output, VSRC and the AVDD current) agrees between the two to five digits.

A transient started from the KLU operating point shows the tail node climbing, from 12.7 mV to 0.275 V in 39 us, as 32 nA charges it toward the normal point. The low tail is therefore not a state the circuit holds; the solver accepted a point that source stepping reached before the tiny tail current had balanced.

## Fix

ctlsweep keeps the default solver. The other benches use KLU. Against the run before KLU (which also had the 20 ns step limit and a free-running clock), every other row moved by at most 0.05 in its own unit at tt, ss_cold and ff_hot: recovery_time at ss_cold by 0.05 us, mode_change at ss_cold from 0.010 to -0.007 %, and the trim words stayed the same on the 17 dice compared at tt and at ff_hot.

Figures in this note are from the schematic with the generator core extracted, at ss_cold, from the ctlsweep deck of `signoff run signoff/oroagc.toml` and from a copy of it with a transient after the operating point, run outside the signoff configuration.

# Generator divider: the drawn follower moved the return node by 23 mV

## Cause

The return follower xff was a single W=11.8 device in the schematic, next to its W=0.42 replica xrb. The kit gives the narrow device a lower threshold, so the wide follower sat 23 mV above the replica at 28 times its current, and that offset was part of delta. Drawn as 28 fingers of xrb's size, the follower is an exact copy of the replica and the offset is gone. The extracted divider's VGEN then rose 1.9 dB too steeply at the top of the span at tt (2.3 dB at ss_cold), against 0.3 dB for the schematic.

## Fix

xff is written as W=11.76 with nf=28, so the schematic simulates the drawn fingers, and the threshold replica xra is W=1 instead of W=1.5, which puts delta back. The divider alone then has an end error of 0.54, 0.57 and 0.61 dB at tt, ss_cold and ff_hot on the extracted layout (divider_law). With this schematic, the whole chain gives a line error of 0.58, 0.87 and 0.64 dB, a range of 35.0, 37.2 and 31.1 dB and a maximum gain of 21.9, 21.7 and 21.7 dB. The previous design gave 0.60, 0.81 and 0.79 dB, 35.0, 36.9 and 31.1 dB, and 21.9, 21.5 and 21.9 dB (oroagc datasheet, Figures at each corner). W=0.9 lowers the worst line error to 0.80 dB but cuts the range at ff_hot to 30.8 dB, so W=1 was kept.

Figures in this note are from `signoff sim signoff/expdiv.toml divlaw` (extracted, and --schematic) and `signoff sim signoff/oroagc.toml gainlin` at each corner (expdiv from its schematic, expcore extracted).

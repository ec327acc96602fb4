# Gain core: short pair lost 3 dB of gain

## Cause

The first pair was W=140 L=0.35 per side. At 3.6 uA per side its output resistance was only about 240 kOhm against the 110 kOhm loads, and the lvt PMOS in this kit has a subthreshold slope factor near 2, so gm/Id was 19 rather than 27. The maximum gain came out at 15.4 dB against the 20 dB limit.

## Fix

The pair is now four fingers of W=100 L=2 per side, which raises the output resistance to about 1 MOhm, and the loads are 160 kOhm, so the output common mode reaches 0.8 V at a 10 uA tail. The maximum gain is 22.8 dB at tt with 510 kHz of bandwidth. The gain is roughly gm/Id times the output common mode, so raise the common mode or the inversion level, not the tail current alone, if you need more.

Figures in this note are from the schematic at tt, from the gainlin sweep and a block deck of the pair alone.

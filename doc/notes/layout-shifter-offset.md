# Generator core: the level shifters' offset is larger than the trim range

## Cause

The trim bench drives both shifter inputs of the extracted core from one 0.45 V node, so any difference between GA and GB is the offset of shifter A against shifter B. Over 16 seeds at tt the branch imbalance at mid code spreads from -35.3% to +27.9% (16.3% at 1 sigma), while the trim reaches only about -10% and +9.4% of the branch. Ten of the 16 seeds end at code 0 or 31 at tt, and the worst imbalance after the search is -25.2% at tt, -27.1% at ss_cold and -22.4% at ff_hot, all on sample 1, against the limit of +-4%.

GA - GB has a spread of 10.4 mV (1 sigma) over the same seeds, where the plan allows 0.3 mV for each shifter. The imbalance follows it at -1.52% per mV with a correlation of 0.995, and what is left once that term is taken out is 1.5% (1 sigma), which the trim covers. The schematic spreads as widely (12.4% at 1 sigma before trim, 16 seeds), and 48 seeds of the extracted core give 14.1%, so the drawing is not the cause.

The offset comes mostly from the NMOS mirror and output devices of both shifters (xgan1, xgan2, xgao, xgbn1, xgbn2, xgbo, W=4 L=4). They carry about 0.5 uA each in moderate inversion, so their threshold mismatch reaches the input pair multiplied by the ratio of their gm to the pair's. In a copy of the schematic with these six devices at 16 times the area and the same W/L, GA - GB fell from 7.9 to 2.5 mV (1 sigma).

## Fix

Each shifter now has input and feedback pairs of two W=16 L=20 halves in series (640 um2 a device, W/L 0.4), an NMOS mirror of W=8 L=16 with 30 kOhm of res_high_po under each side, and an output device of the mirror's size. The mirror node must stay below about 0.55 V at ff_hot, or the input device on VCREF leaves saturation, so the mirror cannot go further into strong inversion. The Miller capacitor grew to 5 pF with a 280 kOhm nulling resistor to hold the loop with the larger gate capacitance. The IQ sinks turned out to be the next largest term (see the note on the IQ sinks).

With both changes the extracted core spreads from -6.6% to +7.6% at mid code over the 16 seeds of every corner, and the trim search leaves -0.73% at worst (ss_cold, seed 9). In the schematic GA - GB is 1.2 mV (1 sigma) at tt.

Figures in this note are from the extracted layout (`signoff run signoff/expcore.toml`) and from the schematic (a DC deck of expcore with the kit's mismatch on 16 seeds, run with ngspice outside signoff). The first half of the note is from the extracted layout of the earlier shifters.

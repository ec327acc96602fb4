# Generator core: the level shifters' offset is larger than the trim range

## Cause

The trim bench drives both shifter inputs of the extracted core from one 0.45 V node, so any difference between GA and GB is the offset of shifter A against shifter B. Over 16 seeds at tt the branch imbalance at mid code spreads from -19.6% to +24.1% (10.9% at 1 sigma), while the trim reaches only about -10% and +9.4% of the branch. Six of the 16 seeds end at code 0 or 31 at tt, and the worst imbalance after the search is 15.7% at tt, 17.5% at ss_cold and 13.3% at ff_hot, all on sample 15, against the limit of +-4%.

GA - GB has a spread of 7.2 mV (1 sigma) over the same seeds, where the plan allows 0.3 mV for each shifter. The imbalance follows it at -1.45% per mV with a correlation of 0.99, and what is left once that term is taken out is 1.4% (1 sigma), which the trim covers. The schematic spreads as widely (12.4% at 1 sigma before trim), so the drawing is not the cause.

The offset comes mostly from the NMOS mirror and output devices of both shifters (xgan1, xgan2, xgao, xgbn1, xgbn2, xgbo, W=4 L=4). They run near weak inversion at about 0.5 uA, so their threshold mismatch reaches the input pair multiplied by the ratio of their gm to the pair's. In a copy of the schematic with these six devices at 16 times the area and the same W/L, GA - GB fell from 7.9 to 2.5 mV (1 sigma).

## Fix

This is open. The shifters need a mirror and output stage with a much lower gm/I and more area (a long L or source degeneration), so that each shifter reaches 0.3 mV. The core's layout script then draws the new sizes with the rest of the shifters.

Figures in this note are from the extracted layout (`signoff sim signoff/expcore.toml trim --corner CORNER --samples 16 -j 2 --out build/signoff/trim_CORNER` at tt, ss_cold and ff_hot, and operating points of the tt decks with GA and GB printed), and from the schematic (the same bench at tt with `--schematic`, and copies of its decks with the six devices enlarged, run with ngspice outside signoff).

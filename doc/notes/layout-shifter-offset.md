# Generator core: the level shifters' offset is larger than the trim range

## Cause

The trim bench drives both shifter inputs of the extracted core from one 0.45 V node, so any difference between GA and GB is the offset of shifter A against shifter B. Over 16 seeds at tt the branch imbalance at mid code spreads from -35.3% to +27.9% (16.3% at 1 sigma), while the trim reaches only about -10% and +9.4% of the branch. Ten of the 16 seeds end at code 0 or 31 at tt, and the worst imbalance after the search is -25.2% at tt, -27.1% at ss_cold and -22.4% at ff_hot, all on sample 1, against the limit of +-4%.

GA - GB has a spread of 10.4 mV (1 sigma) over the same seeds, where the plan allows 0.3 mV for each shifter. The imbalance follows it at -1.52% per mV with a correlation of 0.995, and what is left once that term is taken out is 1.5% (1 sigma), which the trim covers. The schematic spreads as widely (12.4% at 1 sigma before trim, 16 seeds), and 48 seeds of the extracted core give 14.1%, so the drawing is not the cause.

The offset comes mostly from the NMOS mirror and output devices of both shifters (xgan1, xgan2, xgao, xgbn1, xgbn2, xgbo, W=4 L=4). They carry about 0.5 uA each in moderate inversion, so their threshold mismatch reaches the input pair multiplied by the ratio of their gm to the pair's. In a copy of the schematic with these six devices at 16 times the area and the same W/L, GA - GB fell from 7.9 to 2.5 mV (1 sigma).

## Fix

This is open. The shifters need a mirror and output stage with a much lower gm/I and more area (a long L or source degeneration), so that each shifter reaches 0.3 mV. The core's layout script then draws the new sizes with the rest of the shifters.

Figures in this note are from the extracted layout (`signoff sim signoff/expcore.toml trim --corner CORNER --samples 16 -j 2 --out build/signoff/trim_CORNER` at tt, ss_cold and ff_hot, the same at tt with `--samples 48`, and operating points of the 16 tt decks with GA and GB printed), and from the schematic (the same bench at tt with `--schematic`, and copies of its decks with the six devices enlarged, run with ngspice outside signoff).

# Op-amp: the binary search leaves half a step on one side

## Cause

Once the kick at reset release was gone, the op-amp's offset after the trim lay between -70 and +19 uV over 16 seeds at tt, and most dice sat between -62 and 0 uV. A binary search keeps each trial bit whose decision says the trip point is not yet passed, so it ends on the code just below the trip point, never the nearer of the two codes. The residual is then spread over a whole step, 62 uV, below zero instead of half a step on each side.

## Fix

A half-size tail unit (W=2 L=4 source, W=2 L=2 cascode, 0.25 uA) sits at tap 7 of the source string during CAL and at tap 8 in operation. Moving it by one segment shifts the effective input by half a step between the search and operation, which centres the residual on zero. With it the residual lies between -43.3 and 33.3 uV at tt and between -31.4 and 57.8 uV at ss_cold over 16 seeds each. The unit adds 0.25 uA to the op-amp's tail.

Figures in this note are from the schematic with the generator core extracted, from `signoff sim signoff/oroagc.toml calibrate --corner CORNER --samples 16`.

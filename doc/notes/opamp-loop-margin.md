# Converter loop: the phase margin fell with the larger degeneration

## Cause

VGEN was raised about threefold so that one op-amp trim step weighs less at the bottom of the span, and the converter's degeneration grew from 13 to 35 kOhm with it. At the top of the span the converter's gm Rs rose from about 1 to about 3, so the loop gain rose by half and the crossing moved from about 400 to 600 kHz, close to the op-amp's second pole. The margin at the top of the span fell to 46 degrees at tt and 30 degrees at ff_hot.

## Fix

The Miller capacitor is 4.6 pF (two 34 x 34 um MIM plates) instead of 3.1 pF. The margin at the top of the span is 69 degrees at tt, 83 at ss_cold and 82 at ff_hot. The Miller capacitor is open during calibration, so the decisions are not slowed.

Figures in this note are from the schematic with the extracted core, from `signoff sim signoff/oroagc.toml loop` at each corner.

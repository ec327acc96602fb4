# Calibration: the level shifters had not settled at reset release

## Cause

The SAR's outputs reach the core 1 ns after the operating point, so every calibration deck starts with CAL low and the control side of the quad at VCTL, and CAL rises 1 ns later. The level shifter on the control side then steps to VCREF with a bandwidth near 120 kHz. With reset released at 2 us the first decisions saw a gate difference of several mV, and at ss_cold the nominal die ended at GTRIM 01011 instead of 01111.

## Fix

The calibration decks release reset at 10 us, well inside the 20 us that the datasheet asks a user to hold it after power-up. The nominal die ends at 01111 at tt, ss_cold and ff_hot.

Figures in this note are from the schematic with the extracted core, from the gainlin calibration deck at ss_cold with both release times.

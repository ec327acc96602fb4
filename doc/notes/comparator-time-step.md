# Comparator: decisions lost to the simulator's time step

## Cause

In the calibration transient the comparator decided wrongly at -3.6 mV during the LSB cycle, so GTRIM ended at 14 instead of 15. The StrongARM regenerates from a few mV within the 0.1 ns edge of the standard-cell STROBE buffer. With a 0.5 ns step limit and the default tolerances, ngspice resolved the regeneration at random: the same decision came out right with a 0.05 ns limit. trtol=1 did not help in the circuit, and gear integration made it worse.

## Fix

The decks that run the SAR (calibrate, whole and the calibration decks of gainlin and recovery) set reltol=1e-4. ngspice cuts its step at every clock and strobe edge and takes up to 20 ns between them, which keeps every decision that a 0.05 ns run gives at tt, ss_cold and ff_hot and on 16 seeds at tt. If you change the comparator or the STROBE buffer, compare one calibration against a 0.05 ns run before you trust the words.

Figures in this note are from the schematic at tt, from the calibrate deck run with `signoff sim` at both step limits.

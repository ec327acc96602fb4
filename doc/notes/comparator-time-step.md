# Comparator: decisions lost to the simulator's time step

## Cause

In the calibration transient the comparator decided wrongly at -3.6 mV during the LSB cycle, so GTRIM ended at 14 instead of 15. The StrongARM regenerates from a few mV within the 0.1 ns edge of the standard-cell STROBE buffer. With a 0.5 ns step limit and the default tolerances, ngspice resolved the regeneration at random: the same decision came out right with a 0.05 ns limit. trtol=1 did not help in the circuit, and gear integration made it worse.

## Fix

The decks that run the SAR (calibrate, whole and the calibration decks of gainlin and recovery) set reltol=1e-4. ngspice cuts its step at every clock and strobe edge and takes up to 20 ns between them, which keeps every decision that a 0.05 ns run gives at tt, ss_cold and ff_hot and on 16 seeds at tt. If you change the comparator or the STROBE buffer, compare one calibration against a 0.05 ns run before you trust the words.

The comparator has since been slowed (see the note on its regeneration), and the 0.05 ns comparison has not been run on it again. The step limit between edges is now 100 ns, the clock stops once DONE is high, and the decks use KLU, which cut one calibration from 91 to 64 CPU seconds at tt. On 16 seeds and the nominal die, at tt and at ff_hot, the words came out the same as with the 20 ns limit, and the whole bench at tt gave the same gains to the fourth digit.

Figures in this note are from the schematic (the generator core extracted in the later runs), at tt and ff_hot, from the calibrate deck run with `signoff sim` at each step limit, and from its nominal tt deck run alone in ngspice under `time`.

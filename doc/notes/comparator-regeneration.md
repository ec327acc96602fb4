# Comparator: regeneration within the STROBE edge

## Cause

At ff_hot over 16 seeds, the gain trim left one die at -5.87 % of imbalance, past the ±4 % limit of imbalance_trimmed. Its comparator called branch A the larger at -13.8 mV and -23.9 mV across the sense resistors and only turned at -30 mV. The positive dice of the same run ended 1.5 to 2.8 % below zero.

The StrongARM had a minimum-length tail switch (W=4, L=0.15) and nothing but its own devices on the outputs. Its outputs rose past the NMOS pair's threshold within about 1 ns of STROBE, while the standard-cell edge was still rising, so the input pair had almost no time to integrate. The latch pair's own mismatch and the kick from the edge then set the decision. With the comparator alone, driven from ideal sources and a ramp of 1 mV a cycle at reltol=1e-4, the same circuit at ff_hot turned between -11 and +8 mV on 8 seeds, and on 4 of them its decisions flipped back and forth over a band of 2 to 3 mV. With the default reltol the bands grew to tens of mV.

## Fix

The tail switch is now W=0.42, L=4, which limits the current that charges the outputs, and each output carries 18 fF of MIM. The outputs now take a few ns to reach the NMOS threshold, so the input pair integrates first. With the comparator alone each of the 8 seeds at ff_hot now has a single clean threshold, between -6 and +5 mV. The slowest decision, at ss_cold and 1 mV of input, settles in 124 ns, well inside the 500 ns that STROBE stays high.

In the calibrate bench at ff_hot over 16 seeds, imbalance_trimmed moved from -5.87..0.52 % to -3.14..0.83 %. The worst die still carries about -15 mV of comparator offset in the whole circuit, which is more than the comparator alone shows on any of its 8 seeds. The kick of the input pair into the 208 kOhm sense nodes is a likely cause and has not been checked.

Figures in this note are from the schematic with the generator core extracted, from `signoff sim signoff/oroagc.toml calibrate --corner ff_hot --samples 16`, and from the comparator alone in threshold decks at ff_hot, tt and ss_cold that are not part of the project.

# Op-amp: nulling resistor below 1/gm

The first cut used a single 21 kOhm res_high_po in series with the 3.1 pF Miller capacitor. The second stage (xm6, 2 uA) has a gm of only about 15 uS, so the right-half-plane zero stayed near 1 MHz, right above the loop crossover at the top of the span. The converter loop had 39 degrees of phase margin at 5 uA.

The resistor became five w=0.35 l=20 segments (about 104 kOhm, roughly 1.5/gm of xm6), which moved the zero into the left half plane. The margin at 5 uA rose to 77 degrees. With the Miller switch in series that sum later put the loop gain's plateau above unity on mismatched dice, and the segments are now l=17 (the note on the converter loop's plateau). If you change the second-stage current, resize the resistor with it.

Figures in this note are from the schematic at tt, from the op-amp's block decks, which are not part of the project.

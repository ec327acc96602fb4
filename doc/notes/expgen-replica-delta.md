# Generator: the replica's overdrive swamped k

## Cause

R's return node is the replica's VGS above VGEN/2. With a W=0.42 L=20 replica at 18 nA, the return sat 0.54 V above VGEN/2, about 0.1 V above the extrapolated threshold of M5's triode conductance. That delta adds delta/(R IQ), about 0.37, to the denominator's k of 0.2, and the generator alone gave only 27.5 dB over the span.

## Fix

The replica is W=2 L=20, which brings delta close to zero at tt. A smaller delta widens the range but bends the bottom of the span, so the width was chosen for the best line in the whole chain. The quad was also widened to W=24 L=8.5, so that +-0.15 V spans u of about +-0.7. The chain gives 32.8 dB of range with 0.77 dB of line error at tt (gainlin). delta still follows the replica's weak-inversion VGS, which tracks M5's threshold only roughly over temperature, so check it at the corners.

Figures in this note are from the schematic at tt, from a DC deck of the generator alone and from the gainlin bench.

# Converter loop lost its margin when expdiv was extracted

## Cause

With expdiv simulated from its layout, the converter loop's phase margin at the top of the span fell from 66 to 48 degrees at tt (50 at ss_cold, 42 at ff_hot). The op-amp's large input pair couples its tail into VGEN through its gate capacitance, so VGEN moves with the loop. Its impedance is held low by the return follower only up to that loop's bandwidth, which is set by RIN, the follower's gate. RIN is fed by one trim unit (18 nA) through the replica stack, about 2 MOhm, and the layout adds about 90 fF of wiring to it, which puts its pole near the converter loop's crossing (about 480 kHz). Removing only RIN's wiring capacitance from the extracted netlist gave 60.5 degrees, and removing all of expdiv's gave 66.1.

## Fix

Two MIM capacitors of about 5 pF each hold VGEN to AVSS (xcgen1, xcgen2). With them the loop has 72.4, 89.7 and 64.2 degrees at tt, ss_cold and ff_hot (`signoff sim signoff/oroagc.toml loop`, generator extracted). A replica stack with four times the current (four trim units, xrb in four units, xra in six) also mended tt (62.8 degrees) but left 36.8 degrees at ss_cold, and 0.5, 1 and 2 pF on VGEN with the single-unit stack gave 49.2, 50.7 and 53.6 degrees at tt, so neither was kept. The gain sweep does not see the capacitor (gainlin at tt gave the same figures to the last digit).

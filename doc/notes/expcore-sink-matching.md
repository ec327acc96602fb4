# Generator core: the IQ sinks set the quad's imbalance

## Cause

With the shifters' offset taken out of a DC deck (both quad gates tied to one source), the branch imbalance at mid code still spread by 4.8% (1 sigma) over 16 seeds at tt, and four times the area on M1, M2 and both M3 devices moved it by nothing. Each IQ sink was five W=1 L=4 units, 20 um2 in all. Its current error moves VSG3 of its follower, which is a gate offset of the quad, at about 1.9% of imbalance per mV.

## Fix

Each sink is five units of W=4 L=16, 16 times the area at the same W/L. A long unit carries more current than the bias block's L=4 unit at the same gate voltage, so the sinks get a gate line of their own: one bias unit from VBP into a diode of the sinks' size (xqp, xqpc, xqd). An error of that diode moves both sinks together and leaves the balance alone. The spread at mid code fell to 2.4% (1 sigma) at tt with the shifters in place.

Figures in this note are from the schematic, from a DC deck of expcore and the bias block with the kit's mismatch on 16 seeds, run with ngspice outside signoff.

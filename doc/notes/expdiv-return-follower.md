# Generator divider: the return follower rang at the bottom of the span

## Cause

The return follower of R (xff, xffs, with 0.2 pF at its shunt gate) sinks the whole of R's current, up to 8 uA at the bottom of the span. The wider fold mirrors put more capacitance on VG5, which R couples to the return node. The quality factor of the return node's impedance reached 1.9 at tt, about 30 degrees of margin.

## Fix

The capacitor at the shunt gate (xcff) is 2 pF. The quality factor is 0.56 at worst over both span ends and zero control at tt, ss_cold and ff_hot, against the project row's 0.8.

Figures in this note are from the schematic with the extracted core, from `signoff sim signoff/oroagc.toml follower` at each corner, and with the old 0.2 pF capacitor at tt.

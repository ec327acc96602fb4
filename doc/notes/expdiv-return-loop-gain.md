# Generator divider: the return follower had 56 degrees with 2 pF

## Cause

With 2 pF at the shunt gate (xcff) the return node's impedance had a quality factor of 0.45 at tt, inside the project row's 0.8, which was taken for about 60 degrees of margin. The loop itself, opened at the gate of xffs, crossed unity at 2.9 MHz with 55.7 degrees at the bottom of the span at tt, where R carries 8 uA. The impedance's quality factor reads the margin only roughly, so it passed a loop that was short of 60 degrees.

## Fix

xcff is 4 pF (45 x 45 um). The loop has 67.5, 67.3 and 68.5 degrees at tt, ss_cold and ff_hot at worst over both span ends and zero control, and the quality factor is 0.34 at tt. The fvfloop bench opens this loop with the followers' and shifters' loops, and the project row return_margin holds it to 60 degrees at every corner.

Figures in this note are from `signoff sim signoff/oroagc.toml fvfloop --corner CORNER` and `signoff sim signoff/oroagc.toml follower --corner tt` (schematic with the generator core extracted).

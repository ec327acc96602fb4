# Quad followers: 35 degrees of loop margin behind a flat response

## Cause

The follower bench judged each flipped-voltage follower by the peaking of its gate-to-source response, XA against the control and XB against supply ripple. That response stayed under 0.2 dB at tt, yet the loop of M3 and the shunt M4, opened at M4's gate, had only 35 to 50 degrees of phase margin at tt and 26 to 36 degrees at ff_hot at the ends of the span. In a flipped-voltage follower the source follows the gate through M3 even with the loop open, so the gate-to-source response hides the loop's peaking, which shows in M3's current instead. The 1 pF on each Y node put the loop's unity gain near 3 MHz, close to the pole at X, where M1 or M2, M3 and M4 all load the node.

The old bench's 1.6 dB on follower B at ff_hot, read under supply ripple, was never split into loop and feedthrough, and that reading is no longer made.

## Fix

Each Y node has 4 pF to AVDD (44 x 44 um MIM capacitors in the drawn core, which kept its outline). The loops cross unity at 0.3 to 1 MHz with at least 67 degrees at every corner. The fvfloop bench opens each follower's loop and each level shifter's loop inside a copy of the netlist that signoff gives, so the extracted core is measured, and prints the worst margin. The project rows follower_stability and shifter_margin hold both to 60 degrees at tt, ss_cold and ff_hot.

Figures in this note are from `signoff sim signoff/oroagc.toml fvfloop --corner CORNER` at tt, ss_cold and ff_hot (schematic with the generator core extracted), and from the same loop break on the schematic core with 1, 3 and 4 pF.

# Stability benches: node ratios read notches as peaks

## Cause

The first stability bench for the level shifters and the followers took the ratio of two inner nodes, such as XA over GA. The ratio rose by 6 to 10 dB near 2.5 MHz, which was put down to a notch from the shifter's Miller feedforward. A later loop-gain run showed that the followers did ring there, with about 35 degrees of margin (see the note on the followers' loop margin). Current sources placed on inner nodes from the deck, such as one on xdut.xgen.xcore.vq, created new top-level nodes instead of reaching the subcircuit, so those responses were noise.

## Fix

The follower bench excites the loops only from the pins: the control reaches shifter A and the return follower, and supply ripple reaches shifter B through VQ. Each shifter's output is read against its excitation. This method did not serve the followers, whose gate-to-source response stays flat while their loop rings, so the followers are now judged by their loop gain in the fvfloop bench. The return follower, whose node R also drives from VG5, is judged by the quality factor of its impedance instead. A 0.2 pF compensation capacitor gives 1.9 there, against 0.56 with the 2 pF in the design.

Figures in this note are from the schematic with the extracted core, from `signoff sim signoff/oroagc.toml follower` at tt.

# Stability benches: node ratios read notches as peaks

## Cause

The first stability bench for the level shifters and the followers took the ratio of two inner nodes, such as XA over GA. The Miller feedforward of the shifter puts a notch in GA near 2.5 MHz, where the ratio rose by 6 to 10 dB although neither loop rang. Current sources placed on inner nodes from the deck, such as one on xdut.xgen.xcore.vq, created new top-level nodes instead of reaching the subcircuit, so those responses were noise.

## Fix

The follower bench excites the loops only from the pins: the control reaches shifter A, follower A and the return follower, and supply ripple reaches shifter B and follower B through VQ. Each loop's output is read against the excitation, whose path to the loop only falls with frequency. The return follower, whose node R also drives from VG5, is judged by the quality factor of its impedance instead. A 0.2 pF compensation capacitor gives 1.9 there, against 0.56 with the 2 pF in the design.

Figures in this note are from the schematic with the extracted core, from `signoff sim signoff/oroagc.toml follower` at tt.

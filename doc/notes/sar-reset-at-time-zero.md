# SAR comes up with zero trim words in co-simulation

## Cause

The first SAR reset its trim words to 10000 with set and clear flops. In an ngspice run with RST_N low from time zero, GTRIM and OTRIM read 00000 until the first rising CLK edge. The Verilator model starts with every variable at zero, and because RST_N never falls it sees no asynchronous reset edge. The reset branch then runs only at the first clock edge, so the analog core was trimmed to code 0 for up to one clock period.

## Fix

Every flop in rtl/sar.sv now clears to zero. The trim words are stored with their MSB inverted and the bit position is a counter, so the all-zero state of a fresh Verilator model is the reset state. CAL is the inverse of DONE for the same reason. If you add a register, give it a reset value of zero, or the model will start out of reset again.

Note that the outputs still reach the analog core about 1 ns after time zero (the d_cosim output delay), so the operating point is solved with CAL, GTRIM and OTRIM low.

The behaviour was seen in an ngspice co-simulation of the SAR with a stand-in core, which is not part of the project.

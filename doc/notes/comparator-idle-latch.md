# Comparator: the idle latch drew 39 uA in operation

## Cause

In operation STROBE stays low, so both StrongARM outputs rest low and the NAND latch holds. An operating point has no history, and ngspice settled the latch at its balance point with q and qb at 0.84 V. The latch and the output buffer then drew 39 uA from AVDD, and every AC bench (psrr, bandwidth, ctlsweep) carried that current.

## Fix

The latch's q gate is now a three-input NAND with CAL as the third input. With CAL low, q is forced high and qb low, so the latch has one state in operation and draws no current. During calibration the gate acts as the usual two-input NAND.

Figures in this note are from the schematic at tt, from an operating point of the core blocks run outside the signoff configuration.

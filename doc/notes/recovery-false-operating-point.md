# Recovery bench read a false operating point at the bottom of the span

## Cause

The recovery bench takes the final output common mode from an operating point with the run's own trim words. Once the generator's leaves were extracted, that operating point at the bottom of the span at tt ended on a false point after the gmin stepping of signoff's HSPICE mode: the gain core's pair sat unbalanced (4.48 and 8.67 mV on the outputs) with less tail current than the circuit carries, while ngspice without that mode, and the transient itself, settle at 8.68 mV on both outputs. The recovery figure then read 60 us, the whole record.

## Fix

The operating point is followed by one second of held transient (gear, trtol=1000, as the swept benches hold their steps), and the final value is read at its end. The bottom at tt then reads 25.5 us, against 27.1 us before the leaves were drawn.

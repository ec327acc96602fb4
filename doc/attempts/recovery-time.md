# Recovery time after calibration

The project's row recovery_time asks that the gain at both ends of the span is within 0.5 dB of its final value 10 us after reset release, which leaves about 2.5 us after DONE. It is missed. Each attempt below was measured with `signoff sim signoff/oroagc.toml recovery --corner CORNER` on the schematic with the extracted core.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Converter's gate held at AVSS during CAL (the first cut), 3.1 pF Miller capacitor | 17.0 us | 33.7 us | not run |
| 2 | Converter's gate and the Miller capacitor's output plate precharged to a replica of the gate at zero control, 4.6 pF Miller capacitor | 28.2 us | 39.6 us | 22.3 us |
| 3 | The same replica at the current of the bottom of the span | 27.5 us | 37.3 us | 23.2 us |

The bottom of the span sets every figure. Two slow settlings follow CAL there. The converter loop crosses unity near 25 kHz at the bottom (its gm Rs is about 0.05 at 60 nA), so any error in the start decays with a time constant near 6 us. The level shifter on the control side also steps from VCREF to the control when CAL falls, with a bandwidth near 120 kHz, and VGEN follows it. A precharge, however close, leaves both. Meeting 10 us would need a faster loop at the bottom of the span without losing margin at the top (gm Rs near 3), or the control taken through the shifters before CAL falls. Neither is built.

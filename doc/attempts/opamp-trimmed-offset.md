# Op-amp offset left after the trim

The project's row opamp_trimmed_offset asks that the converter op-amp's offset, read in operation at zero control 16 us after DONE, lies within ±62 uV, one OTRIM step, on every one of 16 seeds at tt, ss_cold and ff_hot. The offset search nulls the op-amp at its detector's trip point during CAL, and the row checks what is left once the Miller capacitor is back and the converter loop has settled. Each figure below was measured with `signoff sim signoff/oroagc.toml calibrate --corner CORNER --samples 16` on the schematic with the generator core extracted.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | The first cut: stage reset and precharge switch open together on STROBE | -213.6 to -96.5 uV | -205.3 to -127.4 uV | -260.6 to -63.9 uV |
| 1 | Stage reset delayed behind the precharge switch by a starved inverter with 50 fF | -70.4 to 19.1 uV, 2 outside | not run | not run |
| 2 | As 1, and a half-size tail unit that sits one segment higher during CAL, which moves the search's trip point by half a step | -43.3 to 33.3 uV, met | -31.4 to 57.8 uV, met | -86.2 to 9.0 uV, 5 outside |
| 3 | As 2, with 100 fF in the delay (the comparator's regeneration was also slowed between attempts 2 and 3) | -43.3 to 33.3 uV, met | -30.6 to 59.1 uV, met | -86.3 to 9.0 uV, 1 outside |

In the first cut every die, the nominal one too, was left about -180 uV off. When STROBE rose, the precharge switch of the Miller capacitor's output plate and the stage reset opened together. The switch's charge reached stage1 through the capacitor while stage1 was still tied to OUT, a kick of about -4 mV that biased every decision toward a high OUT. Attempt 1 delays the stage reset so that stage1 settles back first.

After attempt 1 the residual sat between -62 and 0 uV on most dice, because a binary search ends on the code just below its trip point. Attempt 2 moves a quarter-microamp tail unit by one segment of the source string between CAL and operation, which shifts the trip point by half a step and centres the residual on zero. At ff_hot the delay was only 28 ns, stage1 was still 1.4 to 3.2 mV off when the stage reset opened, and every die ended about 45 uV low.

Attempt 3 doubles the delay's capacitor, so the stage reset opens about 49 ns after STROBE at ff_hot. At ff_hot 15 of 16 dice then lie between -54.7 and 9.0 uV. The residual still leans with the corner, low at ff_hot and high at ss_cold (59.1 uV on the worst die there, 3 uV inside the limit), and the cause of that lean has not been found. The die that misses, seed 15 at -86.3 uV, ends at OTRIM 11111: its offset lies beyond the ±1 mV of the trim, so no decision can mend it. Bringing every die inside the trim needs a smaller offset spread, which means a longer mirror load in the first stage (its pole then moves toward the converter loop's crossing) or a larger input pair. Neither is built.

The row is met since the revision that mended the converter loop's gain plateau (the note on the converter loop), with 48 values from -32.71 to 61.86 uV in its `signoff run`. Nothing in that revision aimed at the offset. The op-amp's dice are the same as before it, and the worst one, seed 9 at ss_cold, moved from 62.34 to 61.86 uV, 0.14 uV inside the limit, so the row still has almost no margin and the lean with the corner remains.

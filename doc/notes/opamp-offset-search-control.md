# Op-amp: the offset search depends on the control during calibration

## Cause

On the nominal die at tt, OTRIM ends at 10000 when VCTL sits at the bottom of the span (or at 0.45 V, as in the calibrate bench) during calibration, but at 00000 when VCTL sits at the top. GTRIM is 01111 in every case, and the same transient with a 0.05 ns step limit gives the same words, so the simulator's step is not the cause. The first decision, at mid code, is marginal on a die with no offset, so a few microvolts of coupling from the control decide it. The later decisions do not recover from it. With VCTL at the bottom the trial at 11000 came out low, and with VCTL at the top the trial at 01000 came out low as well. On a die that needs a code near 10000, as the calibrate bench finds for this one, the two cannot both be right. After the first decision the op-amp's output ended every evaluation between 1.08 and 1.62 V in both runs and fell from cycle to cycle, instead of starting each decision from its trip point.

The die calibrated with VCTL at the top is left with about 1 mV of offset. At the top of the span its output common mode, and so its tail current, settles at 0.830 V against 0.842 V for the die calibrated with VCTL at the bottom, which is 0.12 dB of gain.

## Fix

Not mended in these circuits. The stage reset now opens after the precharge switch (see the note on the op-amp's reset release), which removed a kick that biased every decision, but whether the words still depend on VCTL during calibration has not been run again. Check that both stages of the op-amp return to the detector's trip point while STROBE is low, so that each decision depends only on the trial code. The recovery bench takes its final value from each run's own words, so its figures are not moved by this.

Figures in this note are from the schematic at tt, from `signoff sim signoff/oroagc.toml recovery --corner tt` and the whole bench, and from the recovery transient with the op-amp's nodes saved.

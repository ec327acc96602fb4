# Model bench: DC sweeps of the whole core

## Cause

The first cut of the model bench swept the control with `.dc` and `.options klu`. Run by signoff at tt, err_db read 13.2 dB and the run took 387 CPU seconds. The transistor curve had points up to 13 dB off at -0.06, -0.05, -0.04, -0.02, -0.01 and +0.04 V, and the log showed gmin stepping at almost every point. The same deck run outside signoff gave a smooth curve, err_db of 0.135 dB and 50 CPU seconds in all.

Two things differed. signoff's netlist lists the cells in another order, and KLU then settled several sweep points on false operating points, as ctlsweep's deck once did below the span (see ctlsweep-false-operating-point.md). Without KLU the curve was right but still slow, because signoff starts ngspice with `set ngbehavior=hsa`. In the hs mode ngspice solves every point of a `.dc` sweep from a cold start, with its own gmin stepping, where the default mode starts each point from the one before. The op-amp and converter deck alone took 12 CPU seconds under hs against 1.8 without it, and the generator and whole-core decks took minutes.

## Fix

The model bench keeps the default solver and sweeps every block that holds the op-amp or the generator with a transient through held steps (method=gear, trtol=1000, a hold of 1 s a level, a quarter of it for the step). The holds are far longer than any time constant of the circuit, so each sample at the end of a hold is a DC point reached from the last one, and the breakpoints put a time point on it exactly. Against the `.dc` sweep of the same deck run without hs, the whole core's gain curve agrees within 0.0003 dB at every point. A linear ramp without holds, sampled at its corners, read up to 0.08 dB low, so the holds are needed. Only the gain core alone, which converges at once from a cold start, keeps its `.dc` sweeps.

One run of the bench at tt takes about 50 CPU seconds, of which the cold operating points of the generator and the whole core (for the transient and for the 1 kHz AC check) are more than half.

Figures in this note are from `signoff sim signoff/oroagc.toml model --corner tt` and from the bench's decks run with the same header and netlist outside signoff, with and without signoff's start-up file.

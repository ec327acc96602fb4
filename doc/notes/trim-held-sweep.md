# Trim bench: one held sweep of every GTRIM code

## Method

The trim bench finds the branch balance of the extracted generator core before and after the SAR's 5-bit search. It runs one transient that holds each of the 32 GTRIM codes for 1 s (a quarter of it for the step), reads i(vsa) and i(vsb) at the end of every hold, and replays the search in Python on those 32 current pairs. The search starts at mid code (10000) and sets each bit from the MSB down. A bit stays set while DA carries less current than DB and is cleared when DA carries as much or more, which is the SAR's comparison. The bench prints every step it visits, then imbalance_untrimmed_pct, imbalance_pct and gtrim_code, the figures that core_imbalance_trimmed and core_imbalance_untrimmed read.

The codes are swept in reversed Gray order, so the transient starts from the operating point at mid code and every step moves one trim unit. Each bit comes from a unit staircase scaled to DVDD by a controlled source, so the corner's logic supply reaches the control inputs without a number in the deck. The holds are far longer than any time constant of the core, and a breakpoint falls on every sample, so each sample is the DC point reached from the code before. A run fails when ngspice fails, when the record lacks a sample or holds a value that is not finite, and when the branch currents do not have a positive sum.

## Reason

The bench used to solve seven operating points (mid code, five decisions and the final code), each after an `alter` of the bit sources. signoff runs ngspice with `ngbehavior=hsa`, so each of them started cold with gmin stepping, about 900 Newton iterations each. The held sweep needs one cold operating point and about 2,800 transient iterations. A transient iteration costs two to three times an operating-point iteration on the extracted core, because the charges of every device and parasitic capacitor are evaluated, so the saving is smaller than the count of iterations suggests.

| Deck at tt, nominal die | Newton iterations |
|---|---|
| Seven operating points | 6,281 |
| One operating point and the held sweep | 3,716 (897 of them in the operating point) |

The sweep spends about 10 time points on each code, and the points after a step take about 7 iterations each against 2 in a hold with no step.

## Comparison with the operating-point search

Both benches were run on the same extracted netlist at tt, ss_cold and ff_hot, on the 16 mismatch seeds and on the nominal die (51 dice in all). The figures below are taken from the steps that each bench printed, where the old bench gave six significant digits.

| Figure | Result over the 51 dice |
|---|---|
| gtrim_code | equal on every die (codes 4 to 24) |
| imbalance_untrimmed_pct | largest difference 0.000005 % |
| imbalance_pct | largest difference 0.000001 % |
| imbalance at every decision | largest difference 0.000005 % |
| printed figures (four decimals) | differ by at most 0.0001 % in the last digit |

The closest decision was at mid code on the nominal die at ff_hot, where DA carried 0.00023 % less than DB in both benches. The row ranges that signoff printed are the same for both benches (core_imbalance_trimmed from -0.5783 to -0.0012 %, core_imbalance_untrimmed from -5.304 to 7.0142 %).

One run at tt (`/usr/bin/time` around `signoff sim signoff/expcore.toml trim --corner tt --samples 0`, which includes the extraction) took 9.5 to 18.1 CPU seconds with the old bench and 10.8 to 16.4 with the new one, on a shared machine with a load average of 2 to 7. Run one after the other, the new bench took 1.6 to 3.3 CPU seconds less in four of five pairs and 2.7 more in one. The saving is therefore about a tenth of a run, not the half that the count of operating points would suggest.

The figures were made with these commands, each once with the old bench and once with the new one (the folders named old_ and new_):

    signoff sim signoff/expcore.toml trim --corner tt,ss_cold,ff_hot --samples 16 -j 2 --out build/new_trim
    signoff sim signoff/expcore.toml trim --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/new_nominal
    /usr/bin/time signoff sim signoff/expcore.toml trim --corner tt --samples 0

The iteration counts come from `rusage all` added to a copy of each bench's deck at tt, run outside signoff with signoff's start-up file.

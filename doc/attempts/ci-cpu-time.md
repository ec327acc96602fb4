# CPU time of the whole sign-off

The whole sign-off (`signoff run` on each configuration in signoff/, faults included) is aimed at 30 minutes of wall time on 8 cores and 100 CPU minutes in all, so that it also lands on a machine with 2 cores. The wall time is met. The CPU aim is missed in every run with the generator's three leaves extracted: `.ci/run` in a fresh clone took 114.7 CPU minutes (20.1 minutes of wall time) on commit af03596 and 104.9 (18.5 minutes) on c4e48a1, with the same figures. With only expcore extracted it was met in some runs and not in others, with every figure the same: 106.9 CPU minutes (16.9 minutes of wall time) on commit b08717d, 82.0 on 0772bff, 77.3 on d8069b2 and 95.2 on 10d17de, and a local `signoff run` of both configurations took 129.5 (20.0 minutes). The machine's speed moves the whole run by up to a third. The calibration transients are the largest part: 51 of them (the nominal die and 16 mismatch seeds at each corner, which the locked rows ask for), each about 45 CPU s alone and about 60 CPU s with eight runs sharing the machine.

| Attempt | Change | CPU minutes, both configurations | Kept |
|---|---|---|---|
| 1 | Variable time step between the clock and strobe edges with a 100 ns limit, the clock stopped after DONE, KLU in the transients | about 160 to 118 | yes |
| 2 | Source stepping for the operating points of the AC sweeps (`noopiter gminsteps=0`) | gainlin at ss_cold settled 8 of 31 points on false operating points and read 1.14 dB of line error (see the note on source stepping) | no |
| 3 | ctlsweep reads the AVDD current from its AC analysis's own operating point | ctlsweep at tt from 397 to 199 CPU s | replaced by attempt 4 |
| 4 | gainlin, ctlsweep and the core's trim search sweep through held steps of one transient instead of cold operating points; fvfloop and the bandwidth deck drop operating points of their own; the recovery record ends 60 us after release | 121.1 with the new benches and ctlsweep still on AC points, then 129.5 with all of this attempt, in two runs with eight simulations sharing the machine; per run, ctlsweep fell from 214 to 21 s, the trim search from about 14 to 13 s and gainlin from 197 to 114 s alone, while the calibration transients rose from 63 to 73 s a run between the two runs with nothing else changed | yes |
| 5 | The calibration transients' step limit raised from 100 ns to 200 ns | no saving (60.4 against 59.1 s a run at tt with four runs sharing the machine), the words unchanged on 17 dice at tt | no |
| 6 | The calibration transients with the XSPICE truncation tolerance at 7 and at 2 instead of the forced 1 (`set xtrtol`) | a third less time at 7, but OTRIM moved by one code on 1 of 17 dice at tt at 7, and on 3 of 51 dice at 2, so the decisions rest on the tolerance | no |
| 7 | Reset released 3 us after the operating point instead of 10 us | GTRIM moved on 1 and OTRIM on 2 of 51 dice, and the untrimmed imbalance by up to 0.49 %, because the core has not settled from the operating point by then | no |
| 8 | In the calibration deck, with the generator's three leaves extracted: the clock started 0.5 us before reset release instead of running through reset; `method=gear`; `itl4=40`; and, to see what the digital edges cost, the SAR's output cells replaced by 1 Ohm resistors | none saves time on the nominal die at tt, run alone under ngspice's hs mode as signoff runs it: 14,491 Newton iterations as built, 14,526 with the late clock, 17,995 with gear, 14,491 with itl4=40 and 15,213 without the output cells. Two runs with the same 14,491 iterations took 44 and 55 CPU s, so single runs move by a fifth with the machine's speed. The nominal die and 16 seeds at tt under `signoff sim -j 4` took 1,009 CPU s against 1,090 under `-j 8` (59 against 64 s a run) and 273 s of wall time against 171, so running fewer at once saves little | no |

Attempts 1 and 3 to 7 are from `signoff sim` runs of the benches named, compared die by die with the last `signoff run` of the configuration, and the totals from /usr/bin/time around `signoff run` on this machine (8 cores). The new benches of the model and the logic (model, sar_tb, sar_reset, sar_flow, noise and their faults) came in with attempt 4 and add about 8 CPU minutes.

Attempt 8 is from ngspice runs on copies of the deck that a fresh-clone run wrote for the nominal die at tt, started with the kit's ngspice start file (hs mode, as under signoff), four or five runs at a time on 8 cores. It also measured where a calibration transient spends its time. The deck has 4,300 equations and 825 kit MOS instances (483 in the extracted expcore, 88 of them dummies with all four terminals on one net). Reading the netlist takes about 1.5 s under the hs mode. Of about 2,800 accepted timepoints, about 2,000 fall in the 6 us of decisions, about 150 at each clock edge, where the comparator's latch regenerates and the trim lines switch. The 10 us before release and the 16 us after DONE take about 20 and 10 points a microsecond.

Meeting 100 CPU minutes needs a calibration transient that is about a third cheaper with the same decisions, for example a coarser model of the comparator's and op-amp's decision while the rest of the circuit is resolved as now, or fewer timepoints during the clock edges with a tolerance shown to keep every word. Neither is built.

The fresh-clone `.ci/run` of fdeb052, which adds the loopseeds bench (48 runs, 429 s), took 14.1 minutes and 78.8 CPU minutes. Its calibration transients took 39.8 s a run against 65.1 s in the run of af03596 with the same deck, so the machine was about 1.6 times faster, and the aim is not taken as met.

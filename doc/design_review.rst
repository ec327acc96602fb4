Design review
=============

The plan was reviewed twice by reading, before any simulation. Each finding below names the failing case,
its severity, what the design does about it, and the run that covers it. Figures are from the schematic at tt
unless a row says otherwise, from one ``signoff run signoff/oroagc.toml``. A run named ``signoff sim`` is
a single-bench run of the same configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold, bottom of the span: M5's gate needed 1.3 to 1.6 V and did not fit under M1's drain.
     - fatal
     - Both branches fold through mirrors, and R and M5 are fed from PMOS mirror outputs, so VG5 can rise
       to AVDD less one saturated PMOS. M5 and its replica are nfet_01v8_lvt.
     - gain_range and db_linearity at ss_cold (signoff run). gainlin prints AVDD - VG5 at the bottom of
       the span: 0.51 V at tt.
   * - R2
     - ff_hot, top of the span: the triode's square term gave 1.8 to 2.0 dB of line error.
     - fatal
     - R returns to a replica VGS above a fraction of VGEN, now 0.36 VGEN, which also takes up the compression
       of the quad and the gain core at the top of the span. VGEN/2 comes from a 2 x 500 kOhm divider on VGEN, and the
       replica stack's 18 nA enters the divider, not the converter.
     - db_linearity at every corner, VDS5/Vov5 printed by gainlin (0.52 at tt), and the planted fault
       return_to_avss, which must fail db_linearity (1.93 dB with the fault in a scratch run at tt).
   * - R3
     - tt, one die at -1 sigma: the op-amp's offset moved the bottom of the span by 2.7 dB.
     - serious
     - 5-bit offset trim in the op-amp's tail, found in the same five cycles with the op-amp as its own
       comparator. DC gain of 80 to 92 dB over the output range.
     - Row opamp_trimmed_offset over 16 seeds at tt. It is missed: the op-amp's offset is 0.56 mV
       (1 sigma), and two of 16 seeds end with OTRIM at a rail, 153 uV off at worst. Listed in
       signoff/pending.
   * - R4
     - tt, worst of 16 seeds: 8% imbalance with small quad devices, and delta shared the k window.
     - serious
     - M1, M2 and both M3 devices are 204 um2. delta is set by the replica's width.
     - imbalance_untrimmed over 16 seeds: -6.1 to +4.7% at tt, wider than the planned 2.5% and within
       the trim's +-10%. gainlin over 16 seeds is not built yet.
   * - R5
     - tt, zero control: the balance moved by 1.6 to 9% when CAL fell.
     - serious
     - Each branch goes to a fold diode in operation and to a sense resistor at the same voltage in
       calibration. The kIQ sources are cascoded and M1 and M2 are long.
     - Row mode_change from device currents: 0.04% at tt (``signoff sim ... modeshift``).
   * - R6
     - tt, 31 mV past the top of the span: gain collapsed while current climbed.
     - serious
     - Control clamp at VCREF +-0.25 V, 12 uA limits on the follower shunts, 13 uA limit on the tail.
     - Rows control_monotonic and control_supply_current (``signoff sim ... ctlsweep``): monotonic,
       68 uA at most.
   * - R7
     - ff_hot and ss_cold: the gain core's stack did not close.
     - serious
     - Input common mode 0.9 V and a pfet_01v8_lvt pair with wells on the tail.
     - max_gain and db_linearity at ff_hot and ss_cold (signoff run).
   * - R8
     - Sense settling figure and CPU time of the whole run.
     - minor
     - None needed for settling. Calibration transients run in parallel.
     - cal_time and imbalance_trimmed at every corner, and CI's recorded wall time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A Miller-compensated op-amp ramps only 0.4 mV in a 1 us bit cycle at half an LSB, so OTRIM ends at
       a rail.
     - serious
     - During CAL the Miller capacitor is opened, and while STROBE is low both stages are shorted to their
       trip point. The op-amp then decides +-31 uV in one cycle from either rail.
     - The op-amp's own decision check was run outside the project. In the whole circuit OTRIM settles at
       16 at tt with no mismatch when the control sits at zero or at the bottom of the span during
       calibration, but at 0 when it sits at the top, which is open. Row opamp_trimmed_offset covers the
       16 seeds and is open (signoff/pending).
   * - C2
     - VCREF followed AVDD, so a control referred to AVSS turned supply ripple into gain modulation.
     - serious
     - VCREF is now a quiet reference from IBIAS through a res_high_po string, referred to AVSS, and VCTL is
       taken against it. The psrr bench drives VCTL from a source referred to AVSS through 10 kOhm.
     - psrr_1k and psrr_100k on 16 seeds: 86 and 76 dB at worst at tt.
   * - C3
     - The loop bench left out a second return path through VGEN/2.
     - serious
     - In this design VGEN/2 comes from VGEN itself, so that path does not exist. The loop bench wires the
       whole core around the break anyway, and it found another second path, through the shared bias
       line, which was then removed.
     - loop_stability: 75 degrees at tt, 82 at ss_cold and 74 at ff_hot, at the worse span end.
   * - C4
     - The flipped-voltage followers can ring with no stability check.
     - serious
     - 4 pF of MIM from each follower's Y node (M4's gate) to AVDD. The first 1 pF left the loops with
       35 degrees of margin at tt, which the gate-to-source response hid, because the source follows
       the gate through M3 even with the loop open.
     - Row follower_stability: the loop opened at M4's gate in the extracted core has at least 69, 71
       and 67 degrees of margin at tt, ss_cold and ff_hot, at zero control and both span ends
       (``signoff sim`` fvfloop). Rows shifter_margin and return_margin hold the level shifters' loops
       and the return follower's loop to 60 degrees in the same bench. The return follower had 56
       degrees at tt with 2 pF at its shunt gate and has 67 with 4 pF.
   * - C5
     - The imbalance was read on the trial word, not the final one.
     - serious
     - The SAR keeps CAL high for one cycle with the final words, and calibrate reads the imbalance at the
       end of that cycle. Calibration takes 7.5 us at tt.
     - imbalance_trimmed and cal_time.

Review of the first cut
-----------------------

The first cut was measured in one sign-off run and a DC run of oroagc_core at each corner. These are the
faults found there, and what the design does about them now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ff_hot, zero control: M3a had 0.11 V of VSD because its gate sat at an AVSS-referred VCREF while
       its window rides on AVDD. The range fell to 16.7 dB.
     - fatal
     - Two level shifters in expcore move both quad gates to AVDD - VSG3' - K, with K the current of a
       replica of M3 on a res_high_po string. Both see the same VCREF and VQ, and the hold switch sits
       ahead of them.
     - gain_range at ff_hot (31.0 dB), the rows m3_headroom, m4_headroom and sink_headroom at every corner,
       and the crossing at fast and hot, 1.7 V (doc/crossings.md).
   * - F2
     - ss_cold, bottom of the span: VGEN was 0.74 mV, so one 62 uV op-amp step moved the gain by 0.7 dB.
     - serious
     - VGEN is about twice as large (M5 narrower, R shorter), up to where M5 reaches the edge of triode at
       the top of the span. It is 1.9 mV at tt, 1.3 mV at ss_cold and 3.4 mV at ff_hot, so one step is
       0.28, 0.41 and 0.16 dB. The target of 0.25 dB is not met at tt and ss_cold, and that is listed as
       open with four recorded attempts (doc/attempts/vgen-floor.md). A narrower M5 with a larger Rs
       reached 0.22 dB at tt but moved the line error past 1.0 dB at ss_cold and ff_hot.
     - gainlin prints vgen_bottom_mv at every corner. db_linearity at every corner, and gainlin over 16
       seeds at tt (doc/seeds.md).
   * - F3
     - ss_cold, whole bench: the output was zero from DONE to the control step, and the bottom window
       held a quarter of a period.
     - fatal
     - The whole bench fits whole periods of a 20 kHz tone after the converter has settled, and prints
       both end gains. The cause at ss_cold is the converter climbing from AVSS after CAL (G2).
     - Rows whole_gain_bottom and whole_gain_top at every corner.
   * - F4
     - tt, 16 seeds: the op-amp's offset (0.56 mV, 1 sigma) exceeded its +-1 mV trim on 2 seeds.
     - serious
     - Partly mended. Once the systematic error of G1 was removed, only ff_hot has dice at a rail of
       the trim: seeds 9 and 15 end at 11111, and seed 15 is left at -86 uV. No die at tt or ss_cold
       ends at a rail. The offset spread itself is unchanged; a longer first-stage mirror or a larger
       input pair would narrow it, and neither is built.
     - opamp_trimmed_offset over 16 seeds at every corner, met at tt and ss_cold, missed at ff_hot and
       open.
   * - F5
     - tt: DONE rose about 5 us before the converter had settled.
     - serious
     - DONE means that both words are frozen. The settling after DONE is a row of its own.
     - Row recovery_time at every corner.
   * - F6
     - The sign-off run took 35.7 minutes and 225 CPU minutes, mostly in fixed 0.5 ns steps.
     - serious
     - The transients let ngspice choose its step between the clock and strobe edges, with a 100 ns
       limit, stop the clock once DONE is high, and solve with KLU; the words match those of a 20 ns
       limit on 17 dice at tt and ff_hot. gainlin over 16 seeds and the crossings are make targets
       outside CI. The CPU time is still past the aim of 100 minutes and open (ci_cpu_time).
     - The run time that the README records.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - ss_cold: the offset search nulls at the detector's trip point, 0.35 V from the converter's gate.
     - serious
     - Mended. The systematic error, about -180 uV on every die, came from the precharge switch's
       kick into stage1 when the stage reset opened with it; the stage reset now opens about 50 ns
       later. A half-size tail unit moves by one segment between CAL and operation, so the binary
       search's truncation leaves the residual centred on zero. Over 16 seeds the residual is -43 to
       33 uV at tt and -31 to 59 uV at ss_cold; at ff_hot the dice inside the trim lie between -55 and
       9 uV (the record of the op-amp's trimmed offset).
     - opamp_trimmed_offset, measured in operation over 16 seeds at every corner; it is missed only at
       ff_hot, on the die beyond the trim's range (F4).
   * - G2
     - ss_cold: with the converter's gate held at AVSS during CAL, the op-amp climbs it at 9 mV/us.
     - serious
     - See the converter's notes in doc/notes.
     - recovery_time and the whole bench's end gains at every corner.
   * - G3
     - No fixed gate common mode fits the followers' window at every corner.
     - serious
     - The gates sit at AVDD - VSG3' - K, K about 0.53 V at tt, rising with R at ss and falling at ff.
       The window's centre moves the same way (0.32, 0.60 and 0.90 V at ss_cold, tt and ff_hot).
     - The headroom rows at every corner, and the crossings at 1.7 V fast and hot and 1.9 V slow and cold.
   * - G4
     - The shifters' mismatch bypasses the trim if the hold switch sits after them.
     - serious
     - The hold switch sits ahead of both shifters. Their offset came out at 10 mV (1 sigma) in the first
       drawing, from the NMOS mirrors, and is now 1.2 mV with 640 um2 input devices and degenerated
       mirrors. The IQ sinks were the next term and are now 64 um2 units.
     - core_imbalance_trimmed on the extracted core over 16 seeds at every corner (-0.73% at worst,
       signoff run signoff/expcore.toml), and imbalance_trimmed on the whole circuit.
   * - G5
     - 48 calibration transients and 16-seed gainlin passed the run-time aim.
     - serious
     - As F6, and every planted fault aims at a bench under two minutes.
     - The run time that the README records.

Review of the corners and the drawn core
----------------------------------------

The closed corners were run again in a fresh clone with the generator core drawn, gainlin and the loop
bench were run at the crossings, and every circuit was read. A second reader worked from the
requirements, the plan, the netlists and the recorded figures by arithmetic alone. The figures below are
from those runs of the core-only drawing, before expdiv and expctl were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - ff, 1.9 V, 0 C, low resistors: VGEN reaches 192 mV at the top of the span, the converter asks
       for more than its 6.5 uA limit and the op-amp's output sits at AVDD. The top gain compresses
       (db_linearity 1.50 dB), and the converter loop has no gain there, so the loop bench finds no
       unity crossing at ff_cold, ss_rc_low and ff_hot_lv.
     - serious
     - Not built yet. The converter's limit must clear its top current at every crossing, or follow
       Rs, within the supply budget. A gain core that keeps its gm/Id at the top current (H5) lets the
       top current come down.
     - Not built yet: db_linearity and loop_stability as project rows at an added ff_cold corner.
       Until then the misses stand in signoff/pending (crossing_ff_cold, crossing_ss_rc_low), from
       ``make crossings``.
   * - H2
     - ss, 1.7 V, 70 C, high resistors: max gain 20.30 dB, and ff_hot_lv gives 30.97 dB of range,
       while max gain spreads over 1.9 dB across the 16 seeds at tt. Part of the spread is the
       simulation's, because a kit MOS written with m= alone carries one unit's mismatch draw, and
       vtoi's limiter pair (m=13 against m=26) sets the tail mirror's ratio. The return follower's
       narrow replica stack moves delta by about 5 mV (1 sigma).
     - serious
     - Not built yet. mult equal to m where a sum matters, a wider replica stack, and about 1 dB of
       nominal margin at ss_hot and ff_hot_lv.
     - Not built yet: max_gain at ss_hot and gain_range at ff_hot_lv as project rows, and ``make
       seeds`` at tt, ss_hot and ff_hot_lv. Listed in signoff/pending (crossing_ss_hot, gainlin_seeds).
   * - H3
     - tt, bottom of the span, 100 mVpp of differential output: the tail is 0.11 uA into 160 kOhm
       loads, so each output moves by only about 17 mV, while the pair's input range for -40 dBc stays
       near +-27 mV. -40 dBc at 100 mVpp holds only over roughly the top 17 dB of the span.
     - serious
     - None within the specified gain core. The datasheet states the output and input levels for
       -40 dBc against gain. A switched input attenuator for loud inputs is a mode for later.
     - Not built yet: the model bench's level figures at both span ends. The datasheet states the
       limit from the design's arithmetic, and the item stands in signoff/pending (output_limits).
   * - H4
     - Any corner, a die at 3 sigma: the pair's offset, about 0.7 mV (1 sigma), reaches the output as
       about 9 mV (1 sigma) at the top of the span, and the output common mode moves from about 9 mV
       to 0.8 V with the gain. A DC-coupled detector reads both as level.
     - medium
     - The datasheet states the output common mode against gain (from the recovery bench). A pair
       offset trim or a larger pair once the specification is built.
     - The common mode at both span ends is printed by the recovery bench at every corner. The output
       offset of each seed is not measured yet (signoff/pending, output_limits).
   * - H5
     - Every corner: a fit of the specification's law to gainlin's sweeps gives k of 0.41, 0.42 and
       0.53 at tt, ss_cold and ff_hot, twice the designed 0.2. The generator's branch ratio alone
       shows k = 0.34 (the quad in moderate inversion), and the gain core loses 4.4 dB at the top of
       the span to its pair's falling gm/Id and its output conductance.
     - serious for margin
     - Not built yet. First a gain-core pair at a lower inversion coefficient and a longer channel at
       the top current, with the return ratio moved back toward one half, then a lower realized k
       spent on line error with the span narrowed toward u = +-0.6, within I1 to I5.
     - range_40db (stretch, missed), gain_range, max_gain and db_linearity at every corner. The model
       bench prints the fitted kA and kB at each corner.

Review of the realized-k change
-------------------------------

A reader checked the plan to lower the realized k, by arithmetic on the law and an EKV model of the quad,
without running a circuit. None of these fixes is built yet. They are the terms that the change of H5
must keep.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - Nominal die: lowering the realized k from 0.41 to 0.20 at u = 0.75 multiplies each end of VGEN's
       ratio by about 1.7. The bottom falls to about 0.8 mV at ss_cold, where one op-amp trim step is
       0.66 dB, and the top asks the converter for about 8.5 uA against its 6.5 uA limit.
     - serious
     - Spend the lower k on line error, not range: narrow the span so its ends sit near u = +-0.6, and
       take range back from the gain core's compression first.
     - gainlin's vgen_bottom_mv and db_linearity, and recovery_time, at every corner. The crossings are
       not rows yet (signoff/pending).
   * - I2
     - Every corner: at code 16 the trim can remove only 16 units, and the denominator's fixed part (11
       units) reaches zero at a designed k of 0.118, so a lower designed k with the null at mid code
       cannot be built.
     - serious
     - Keep the designed k above the trim's floor, or let the trim subtract as well as add, with the
       SAR, comparator and +-10% span unchanged.
     - imbalance_trimmed and core_imbalance_trimmed over 16 seeds at every corner.
   * - I3
     - tt and ss_cold, a die with about 6% of untrimmed imbalance: most of it is a gate offset, a shift
       of u, which the trim corrects as a k error, right at zero control only. The return offset delta
       sits after the sense pins and is never seen. Seeds 5, 13 and 14 at tt fit this (0.94, 1.18 and
       0.86 dB of line error).
     - serious
     - Not built yet. A narrower span (I1), the wider replica stack of H2, and the worst seed's line
       error judged at the worst crossing.
     - ``make seeds`` at tt (doc/seeds.md, from a revision before the drawn leaves). Seed 13's miss
       stands in signoff/pending (gainlin_seeds). The seeds at ss_hot and ff_hot_lv are not run yet.
   * - I4
     - ff_hot and ff_cold, top of the span: the quad's moderate inversion adds a nearly constant 0.10
       to 0.12 to k, but the rest of the excess is compression at the top (gain core, M5 near a VDS5/Vov5
       of 1.1, the converter near its limit), which grows with VGEN's top. The slope of range against
       k doubles between k = 0.41 and 0.2.
     - medium
     - Not built yet. Fit the realized k at two designed values at tt, ss_cold, ff_hot and ff_cold with
       the top held below the converter's limit, and choose kIQ from the fast corners.
     - gain_range and db_linearity at every corner. The fits are not recorded yet.
   * - I5
     - ss_cold bottom, worst trimmed op-amp offset (+59 uV) on about 0.8 mV of VGEN: +0.63 dB, and the
       converter loop's crossing falls toward 10 kHz, stretching recovery.
     - medium
     - Keep VGEN's bottom where it is with the narrower span of I1, or give the op-amp trim finer steps.
     - opamp_trimmed_offset, gainlin's vgen_bottom_mv and recovery_time at every corner. VGEN's bottom
       is still short of the aim of 0.25 dB a step at tt and ss_cold (signoff/pending, vgen_floor).

Converter loop over the mismatch seeds
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - ss_cold, top of the span: the Miller switch's 4 to 90 kOhm lifted the loop gain's plateau above unity on two of 16 dice.
     - fatal
     - lvt switch, shorter Rz, 9.2 pF on VGEN.
     - loop_gain_margin, loop_seeds_phase_margin, loop_seeds_gain_margin.

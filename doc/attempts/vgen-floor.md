# VGEN at the bottom of the span

One op-amp trim step (62 uV) must move the gain at the bottom of the span by less than 0.25 dB at every corner, so VGEN there must be at least 2.1 mV. The step in gain is 20 log10(1 + 62 uV / VGEN). It is not met. VGEN scales as 1/(beta5 R), and the top of the span bounds it: there VGEN is the drain voltage of M5, which must stay near or below Vov5 for the divider to hold its ratio, and the converter must carry VGEN/Rs within its current limit.

| Attempt | Change | VGEN at the bottom, tt / ss_cold / ff_hot | One step, tt / ss_cold / ff_hot | What it cost |
|---|---|---|---|---|
| 1 | First cut | 1.04 / 0.74 mV / not recorded | 0.50 / 0.70 dB / not recorded | nothing, the baseline |
| 2 | M5 narrowed for three times the first cut's VGEN | about three times attempt 1, not recorded per corner | not recorded | VDS5 reached Vov5 at the top, and the top of the gain curve fell by up to 1.8 dB; not kept |
| 3 | M5 W=5 L=2, R 84 kOhm, return divider at 0.36 VGEN, Rs 35 kOhm (kept) | 1.89 / 1.3 / 3.4 mV | 0.28 / 0.41 / 0.16 dB | line error 0.74 / 0.99 / 0.86 dB |
| 4 | M5 W=4 L=2, Rs 44 kOhm so the tail is unchanged | 2.40 / 1.62 / 4.29 mV | 0.22 / 0.33 / 0.13 dB | line error 0.84 / 1.005 / 1.031 dB, past the 1.0 dB limit at ss_cold and ff_hot; VDS5/Vov5 at the top 1.25 / 1.18 / 1.29 against 1.09 / about 1.1 / about 1.2; not kept |

Attempts 1 and 2 are from the first cut's review and from `signoff sim signoff/oroagc.toml gainlin` runs recorded in the note on the divider's floor. Attempts 3 and 4 are from `signoff sim signoff/oroagc.toml gainlin --corner CORNER` at tt, ss_cold and ff_hot (gainlin.vgen_bottom_mv, schematic with the generator core extracted); attempt 4 was a trial edit that was not committed.

The gain range is wider at ss_cold (38 dB) than the 30 dB that is needed, so VGEN there spans more, and its bottom is lowest exactly where the top is highest at the fast crossings. Meeting 0.25 dB at ss_cold needs a VGEN span that does not grow at the slow corner, or a divider whose M5 stays in deep triode to a higher VDS, for example a second M5 in series with its gate from the same R, or a trim step that scales with VGEN. None of these is built.

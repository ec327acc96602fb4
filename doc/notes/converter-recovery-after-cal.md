# Converter: the tail settles long after calibration

## Cause

The gain is right only once the converter loop has settled after CAL falls, and in this circuit that takes far longer than the 10 us aim at both ends of the span.

At the bottom of the span the converter's gate is released from AVSS, and the op-amp's only error is VGEN itself (1.0 mV at tt, 0.74 mV at ss_cold). Its output climbs slowly to the operating gate voltage (0.37 V at tt, 0.40 V at ss_cold), at about 3 mV/us at ss_cold. The tail is within 5.9% of its operating value 43.1 us after reset release at tt, and at ss_cold it is still 13% low at the end of a 120 us record, so the whole bench sees an almost dead bottom there.

At the top of the span VGEN kicks to 0.1 V as CAL falls, the op-amp's output rails at AVDD, and the converter sits at its input current limit with the tail 17% above its operating value. The output then slews back at about 50 mV/us, so the tail is within 5.9% only 31.4 us after release at tt.

| Corner | Bottom of the span | Top of the span |
|---|---|---|
| tt | 43.1 us | 31.4 us |
| ss_cold | more than 118 us | 9.8 us |
| ff_hot | 9.2 us | 10.5 us |

## Fix

Not mended in these circuits. The plan precharges the converter's gate during CAL to a replica of its operating VGS, which removes the slow climb at the bottom. The railing at the top needs the op-amp's output or VGEN to be held near its operating value as CAL falls. The recovery row checks both ends at every corner.

Figures in this note are from the schematic, from `signoff sim signoff/oroagc.toml recovery` at tt, ss_cold and ff_hot, and from the same transients with the converter's nodes saved.

# Converter: the top of the span ran into the current limit

## Cause

When the bias change lowered the unit current by 5%, the quad's overdrive fell and VGEN at the top of the span rose from 52 to 65 mV. With a 10.5 kOhm degeneration the converter then asked for 6.2 uA, which is the input limiter's limit. The loop gain collapsed at the top of the span (unity at 7 kHz) and the top of the gain curve flattened.

## Fix

The degeneration is 13 kOhm, which puts 5 uA into the converter and 10 uA into the tail at the top of the span at tt. The limit now acts only past the span.

Figures in this note are from the schematic at tt, from the loop bench and the gainlin sweep.

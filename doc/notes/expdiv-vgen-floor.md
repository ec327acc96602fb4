# Generator divider: VGEN at the bottom is held down by M5's triode edge

## Cause

One op-amp trim step (62 uV) moved the bottom gain by 0.7 dB at ss_cold, where VGEN was 0.74 mV. VGEN scales as 1/(beta5 R). Raising it threefold with a narrower M5 put VDS5 at Vov5 at the top of the span, where M5 leaves triode, and the top of the gain curve fell by up to 1.8 dB. R cannot grow instead, because Vov5 at the bottom of the span is seven times that at the top and VG5 must stay 0.25 V below AVDD at ss_cold.

## Fix

M5 is W=5 L=2, R is 84 kOhm and the return divider sits at 0.36 VGEN, which takes up the compression at the top. VGEN at the bottom of the span is 1.9 mV at tt, 1.3 mV at ss_cold and 3.4 mV at ff_hot, so one trim step is 0.28, 0.41 and 0.16 dB of bottom gain. The calibration leaves the residual offset within half a step in operation (the nominal dice end 30 uV or less away). The target of 0.25 dB a step is not met at tt and ss_cold and is listed as open.

Figures in this note are from the schematic with the extracted core, from `signoff sim signoff/oroagc.toml gainlin` at each corner and from operating points of oroagc_core at each OTRIM code.

# Generator: current grew without bound past the clamp

## Cause

The clamp on the control side uses MOS devices against replicas, through a 200 kOhm input resistor. It conducts exponentially, so it could not be both sharp and stiff. With VCTL at AVDD the control side still rose about 0.14 V past the clamp level, the cross-coupled pair's current kept growing with the square of the control, and the fold mirrors copied it. The AVDD current reached 152 uA in the control sweep. The clamp's leakage inside the span also dropped 0.25 mV across the resistor, which showed up as a 0.38% shift of the branch balance when CAL fell.

## Fix

Each follower shunt (M4) now draws its current through a 12 uA limiter on a gate line of its own, which caps the quad's branch current at about 3.8 IQ. The clamp devices are a quarter of their replicas, which run at 40 nA. The control sweep now peaks at 68 uA with gain monotonic, and the mode-change shift is 0.04% at tt.

Figures in this note are from the schematic at tt, from the ctlsweep and modeshift benches.

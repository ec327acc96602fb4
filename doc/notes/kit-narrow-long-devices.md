# Kit: W=0.42 L=20 devices stop the slow corner

## Cause

At ss and 0 C, ngspice refused to start: BSIM4 parameter checking found a negative Pclm in the model bin for nfet_01v8 and pfet_01v8 at W=0.42 L=20, and the fatal error turned every operating point at ss_cold into "timestep too small". Four filter devices in the op-amp and three long bias devices in the generator had that size. The same devices are valid at tt and ff, so the typical runs showed nothing.

## Fix

Those devices are W=0.5 L=20, whose bin checks clean at all three corners. Before you add a long narrow device, load it once at ss_cold.

The failure was seen in every bench at ss_cold of `signoff run signoff/oroagc.toml`, and the device check was a DC deck of the kit devices alone.

# Bias: the lines came up dead with a ramped supply

## Cause

The first bias block cascoded the IBIAS diode with VBNC, and VBNC came from a PMOS unit at VBP, while VBP in turn needed current through NMOS units cascoded by VBNC. The lines formed a loop with a state that carries almost no current. In the startup bench, with AVDD ramped from 0 in 10 us, IBIAS pulled its pin up to AVDD, VBNC stayed near 0.5 V and the core stayed off for about 60 us. A small NMOS start-up device on VBNC only shortened the dead time, because VBP sat at 1.0 V instead of at AVDD and turned the device half off.

## Fix

IBIAS now flows through a 34 kOhm res_high_po into the NMOS diode. The diode's gate is VBN and the pin itself, 0.17 V higher, is VBNC. Every other line follows from these two, so there is no loop and no start-up device. The tail settles 13 us after AVDD reaches 95% at tt. If you cascode the input diode again, give its cascode gate a path that does not depend on VBP.

Figures in this note are from the schematic at tt, from `signoff sim signoff/oroagc.toml startup --corner tt`.

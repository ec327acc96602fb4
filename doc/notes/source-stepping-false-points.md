# Operating points by source stepping

## Cause

Every AC point of gainlin and ctlsweep finds its operating point afresh, and the direct Newton iteration never converges on the whole core, so ngspice falls back to dynamic gmin stepping, at about 2 s of CPU a point. signoff runs ngspice in its HSPICE mode, in which a DC sweep also solves every point afresh instead of starting from the point before, so a DC sweep of the control is no cheaper than AC points.

Going straight to source stepping (`.options noopiter gminsteps=0`) halved the cost of each operating point. With KLU at ss_cold it settled eight of gainlin's 31 control points on false operating points, 0.4 to 1.3 dB off the gmin-stepped gain, and the line error read 1.14 dB instead of 0.81 dB. It is the same kind of false point that KLU with source stepping gave below the span in ctlsweep.

## Fix

The AC decks keep gmin stepping. ctlsweep now reads the AVDD current from the operating point that its AC analysis keeps (`.options keepopinfo`), so each control value costs one operating point instead of two. At tt every gain agreed with the separate operating points within 0.003 dB and every current within 0.004 uA.

Figures in this note are from `signoff sim signoff/oroagc.toml gainlin --corner ss_cold` and `... ctlsweep --corner tt` on the schematic with the generator core extracted, with and without the options.

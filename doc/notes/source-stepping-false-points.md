# Operating points: source stepping and held sweeps

## Cause

Every AC point of gainlin and ctlsweep finds its operating point afresh, and the direct Newton iteration never converges on the whole core, so ngspice falls back to dynamic gmin stepping, at about 2 s of CPU a point. signoff runs ngspice in its HSPICE mode, in which a DC sweep also solves every point afresh instead of starting from the point before, so a DC sweep of the control is no cheaper than AC points.

Going straight to source stepping (`.options noopiter gminsteps=0`) halved the cost of each operating point. With KLU at ss_cold it settled eight of gainlin's 31 control points on false operating points, 0.4 to 1.3 dB off the gmin-stepped gain, and the line error read 1.14 dB instead of 0.81 dB. It is the same kind of false point that KLU with source stepping gave below the span in ctlsweep.

## Fix

The AC decks keep gmin stepping for the few cold operating points that they still need. gainlin and ctlsweep sweep the control instead through held steps of one transient, each hold of 1 s far longer than any time constant of the circuit, so each sample is a DC point reached from the one before (the model bench's method). The gain at each control level is read from a step of +-0.5 mV on VINP within the level. gainlin checks it against an AC analysis at 1 kHz at both ends of the span and fails beyond 0.01 dB.

| Bench at tt | Before | Held sweep | Largest difference |
|---|---|---|---|
| gainlin (31 points, after calibration) | 197 CPU s | 114 CPU s | 0.0001 dB |
| ctlsweep (37 points, AVSS to AVDD) | 397 CPU s | 16 CPU s | 0.0001 dB, 0.000 uA |

The gainlin figures at tt are unchanged to the printed digit (range 34.983 dB, max gain 21.910 dB, line error 0.601 dB), and ctlsweep gives the same monotonic flag and largest AVDD current at tt, ss_cold and ff_hot (77.063, 75.856 and 76.968 uA against 77.063, 75.857 and 76.968).

Figures in this note are from `signoff sim signoff/oroagc.toml gainlin --corner ss_cold` with and without the options, from `signoff sim signoff/oroagc.toml gainlin --corner tt` and `... ctlsweep --corner tt,ss_cold,ff_hot` with the held sweeps, against the AC decks of the revision before them, on the schematic with the generator core extracted. ctlsweep's time before is from ngspice run on the deck that signoff wrote, with signoff's start-up file. The CPU times are from /usr/bin/time on this machine with other simulations running, so they compare only roughly.

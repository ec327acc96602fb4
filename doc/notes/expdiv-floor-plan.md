# Generator divider layout

The generator divider (expdiv) is drawn by layout/expdiv.py on the drawing helpers of the generator core, and `$PYTHON_EXE layout/expdiv.py` writes build/gds/expdiv.gds. The cell is 190.0 x 120.7 um. Every port is labelled on a metal 3 trunk in the left margin.

## Floor plan

| Row, top to bottom | Devices | Arrangement |
|---|---|---|
| passives | R (three bars of 0.5 x 43.33 um), the return divider (25 units of 0.35 x 43.2 um), xcff (45 x 45 um) | one array between two dummy bars on AVSS, the 9 lower units dealt symmetrically through the 16 upper ones, then the MIM |
| PMOS | xpa, xpao, xpb, xpbo (four fingers of W=16 each), xffb with xffbc, xrsrc, the inverter PMOS | mirrors in pairs of fingers on a shared drain, in the order A A' B B' B' B A' A |
| NMOS | xfa, xfao, xfb, xfbo (four fingers of W=2 each), the steering switches, the inverter NMOS, xffs, M5 and xra | fold mirrors in the same order as the PMOS mirrors, each switch pair on the shared DA or DB diffusion, M5 beside its replica |
| follower | xff (28 fingers of W=0.42 L=4), xrb | 14 fingers of xff on each side of xrb |

The dummy bars have both ends on AVSS, so LVS drops them. The sizes of the return stack (xrb, xrsrc, xra) and the number of follower fingers are constants at the top of the script, and the follower fingers follow xrb's size.

## Commands

| Command | Result |
|---|---|
| `$PYTHON_EXE layout/expdiv.py` | build/gds/expdiv.gds |
| `signoff run signoff/expdiv.toml --only drc,lvs,pex` | DRC, LVS and extraction, in about 10 seconds |
| `signoff run signoff/expdiv.toml` | the checks above, the divider_law row at every corner and both planted faults |

The divider_law row runs the divlaw testbench on the extracted divider. Two bench currents feed DA and DB with CAL low, the bias block gives VBP and VBPC, and a diode of 27 trim units on 0.5 uA gives VBT. The row takes the larger end error of VGEN against IB/(beta5 R IA), relative to zero control, over the bottom (IA = 6.9 uA, IB = 0.93 uA) and the top (IA = 0.93 uA, IB = 6.9 uA) of the span.

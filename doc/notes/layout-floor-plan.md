# Generator core layout

The generator core (expcore) is drawn by layout/expcore.py, one klayout.db script that writes build/gds/expcore.gds. Every device is drawn from the kit's layers by the script, in rows of single-gate or stacked-gate transistors. Every pin drops on metal 1 (metal 3 for the MIM plates) to a metal 2 track of its own net in the channel below its row. A net that leaves its row, and every port, also runs on a vertical metal 3 trunk in the left margin, where the port labels sit.

## Floor plan

| Row, top to bottom | Devices | Arrangement |
|---|---|---|
| passives | R_K (six bars of 0.35 x 90 um), both nulling resistors, both Miller capacitors (40 x 40 um), both follower capacitors (22 x 22 um) | standing bars under one implant box, then the MIMs |
| shifter inputs | input pairs of both shifters, one replica finger | each pair ABBA in the well of its common source (gas1, gbs1) |
| shifter feedback | feedback pairs of both shifters, the second replica finger | ABBA in wells gas2 and gbs2 |
| quad, two rows | M1, M2, M3a, M3b, four fingers of W=6 each | cross-quad: 1b2aa2b1 over 2a1bb1a2, wells XB (M1, M3b) and XA (M2, M3a) |
| shunts | M4a and M4b, two fingers of W=10 each | ABBA, each finger in the well of its source (s4a, s4b) |
| tails | shifter tails, output sources and cascodes, xtbcs | tails ABCDDCBA, sources and cascodes ABBA |
| limiters | xl4a, xl4b (24 units each), xl4d | alternating, mirrored about the diode |
| steering | xw, xd and the inverter PMOS of each bit | by bit |
| NMOS bias | shifter mirrors and outputs in halves, xrqs, limiter and trim bias sinks | mirror halves ABBA, outputs side by side |
| NMOS sinks | xsa, xsb and their cascodes (5 units each), inverter NMOS | ABBAABABBA |
| array, ten rows | 27 kb, 11 ka, 31 trim and 27 trim bias units (W=0.42, L=8 under L=1) | 8 x 12 in common centroid, inside a ring of dummies |

The array deals its units in pairs mirrored through its centre, spread evenly over the half array. The odd unit of kb, ka, the trim bias and the LSB sits on one of the four centre places. The dummy ring has every terminal on AVDD, so LVS drops it.

## Commands

| Command | Result |
|---|---|
| `make gds` | build/gds/expcore.gds |
| `make layout-plot` | doc/generator_layout.png (the three leaves side by side) |
| `signoff extract signoff/expcore.toml expcore` | build/extracted/expcore.spice, in seconds |
| `signoff run signoff/expcore.toml` | DRC, LVS, extraction, the trim rows at every corner and the planted fault |

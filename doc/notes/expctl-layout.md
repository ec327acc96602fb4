# Generator control layout

The generator control leaf (expctl) is drawn by layout/expctl.py on the same drawing helpers as the generator core, and the script writes build/gds/expctl.gds. The cell is 70.5 x 121.5 um. Three rows are stacked under one another, and every port is labelled on its metal 3 trunk in the left margin.

## Floor plan

| Row, top to bottom | Devices | Arrangement |
|---|---|---|
| string | xrs2 and xrs1 (six bars of 0.5 x 70 um each), xrs0 (four bars of 0.5 x 77.5 um), xrc (four bars of 0.5 x 75 um) | one array of standing bars under one implant box, with a dummy bar on AVSS at each end |
| clamps | xrph beside xclh, xrpl beside xcll, then xrphs | xrph in an n-well on VHI, xclh in an n-well on VCP |
| switches | xsrc1 and xsrc1c (two stacked units), xhp1 and xhp2, xci2, xrpls, xhn1 and xhn2, xci1 | PMOS in the AVDD well, then NMOS |

From the left the string holds the dummy, the four bars of xrc, two bars of xrs0, the twelve bars of xrs2 (A) and xrs1 (B) in the order ABBAABBAABBA, the other two bars of xrs0 and the second dummy. Both clamp levels come from the drops across xrs2 and xrs1, so their bars are equal and share one centroid. Each switch pair is drawn as two gates on one diffusion that share the VCP contact.

The schematic writes each resistor as the bars that are drawn, so the schematic and the extracted netlist carry the same head resistances. LVS merges the series bars and drops the dummies.

## Commands

| Command | Result |
|---|---|
| `$PYTHON_EXE layout/expctl.py` | build/gds/expctl.gds |
| `signoff run signoff/expctl.toml --only drc,lvs,pex` | DRC, LVS and extraction, in seconds |
| `signoff run signoff/expctl.toml` | the above, the hold and clamp rows at every corner on the extracted layout, and both planted faults |
| `signoff sim signoff/expctl.toml hold --schematic` | the same bench on the schematic |

## Hold bench

The hold bench (benches/expctl_hold.sp) feeds the leaf from the bias block with 5 uA, as the core's trim bench does, and leaves VCP unloaded, because in the generator it drives only the shifters' gates. It solves four operating points: CAL asserted with VCTL at AVSS and at AVDD, then CAL released with VCTL at AVDD and at AVSS.

| Figure | Meaning |
|---|---|
| cal_hold_uv | the larger of the two \|VCP - VCREF\| values while CAL is asserted |
| hold_low_uv, hold_high_uv | VCP - VCREF while CAL is asserted, VCTL at AVSS and at AVDD |
| clamp_high_mv, clamp_low_mv | VCP - VCREF in operation, VCTL at AVDD and at AVSS |

Note that the clamp is soft. With VCTL at a rail the clamp device carries the whole current of the 200 kOhm input resistor, so VCP ends well past the ends of the string. At tt VCP is 873 mV above VCREF with VCTL at AVDD and 399 mV below it with VCTL at AVSS (extracted layout, `signoff run signoff/expctl.toml`). The limiters in the generator core, not this clamp, bound the current that follows.

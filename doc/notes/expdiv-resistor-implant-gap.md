# Generator divider: resistor implant gap between bar widths

## Cause

R (bars of W=0.5) and the return divider (bars of W=0.35) stand in one array but are drawn by two calls of the resistor helper, each with its own implant box. With the bars kept at the array's spacing of 1.65 um, the two res_high_po implant boxes were 0.65 um apart, and KLayout reported rpm.2 (0.84 um minimum spacing).

## Fix

The layout script fills the gap between the two boxes with res_high_po implant, so the array has one implant region and the bar spacing stays even. KLayout and Magic DRC then pass.

The failure was seen in `signoff run signoff/expdiv.toml --only drc,lvs,pex`.

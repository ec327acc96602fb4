# Generator core layout: wells without ties and diffusion far from taps

## Cause

The first drawing gave every well tap the implant of the devices beside it, so the n-well taps had p+ implant and the substrate taps n+. Magic found 47 n-wells without a metal-connected n+ tap (nwell.4) and 57 p-taps too close to n-wells (diff/tap.11), and the extraction left the body of every PMOS on a floating well. Once the implants were right, the latch-up rules still failed: Magic found 658 p-diffusion points more than 15 um from an n-tap (LU.3) and 78 n-diffusion points more than 15 um from a p-tap (LU.2), because each well had one tap at its start and the 20 um shifter gates and the long rows ran past that distance.

## Fix

A tap now takes the implant opposite to its well's devices (n+ in an n-well, p+ in the substrate). The layout script places a tap at the start of every well and again wherever diffusion would end more than 13.5 um from the last one, and a device longer than 13.5 um gets a tap on each side. Magic DRC, KLayout DRC and LVS then pass.

Figures in this note are from the drafts of the layout, from `signoff run signoff/expcore.toml --only drc` and `signoff extract signoff/expcore.toml expcore`.

# Converter: a second loop through the shared bias line

## Cause

The current limiters of the converter mirror (13 and 26 PMOS units of W=4 L=4) sat on the shared VBP line. They work in triode below the limit, so their large gate-drain capacitance coupled the converter's signal into VBP. VBP sets the generator's kIQ sources and followers, so VGEN moved with it and closed a second loop around the op-amp. With the whole core attached, the loop crossed unity at 725 kHz with a phase margin of -11 degrees, while the op-amp and converter alone had 73 degrees.

## Fix

The limiters now have a gate line of their own, made by one NMOS unit into a PMOS diode inside vtoi, and their units are W=1 L=1 with a sixteenth of the gate area. The margin is 75 degrees at the top of the span and 89 at the bottom at tt. The loop bench keeps the whole core around the break, so a path like this one shows up there.

Figures in this note are from the schematic, from `signoff sim signoff/oroagc.toml loop --corner tt` and a block deck of the op-amp and converter alone.

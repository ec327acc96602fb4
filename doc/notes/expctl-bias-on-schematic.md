# Generator control: the hold row ran on the schematic

## Cause

The first configuration of the control leaf listed the bias block as a cell with no layout, to give the hold bench VBN, VBP and VBPC. signoff then simulated every cell of the bench from its schematic, expctl included, and failed the cal_hold row with "bias has no layout yet; met on the schematic", although the row held.

## Fix

The bias block is no longer a cell of the configuration. The hold bench includes circuits/bias.sp itself, as the core's trim bench does, so the row is judged on the extracted expctl with the bias block from its schematic. signoff notes that the deck holds kit devices that are in no layout.

The failure was seen in `signoff run signoff/expctl.toml` on the first configuration.

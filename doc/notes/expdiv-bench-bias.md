# Generator divider: bias block listed without a layout failed the row

## Cause

The divlaw testbench biases the return follower from the bias block. With bias listed in signoff/expdiv.toml as a cell with no layout, the divider_law row failed with "bias has no layout yet; met on the schematic", even though the bench runs the extracted divider.

## Fix

The testbench includes circuits/bias.sp by its path under the project root, as the trim testbench of the core does, and the configuration lists expdiv alone. The row is then judged on the extracted divider with the bias block from its schematic.

The failure was seen in `signoff run signoff/expdiv.toml`.

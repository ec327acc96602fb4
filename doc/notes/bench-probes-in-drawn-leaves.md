# Benches lost their device probes when expdiv was drawn

## Cause

modeshift read the branch balance from the currents of expdiv's steering switches (xssa, xsfa and their B twins), the model bench read the fold diodes' currents, and gainlin read M5's VGS, VDS and threshold, each by the device's schematic name. Magic names the devices of an extracted leaf X0, X1 and so on, so once signoff simulates expdiv from its layout these probes name nothing. Nets keep their names, so the probes of VG5, RET and RD in the follower and loop benches still work.

The planted faults return_to_avss and trim_word_reversed also stopped applying, because their context lines in expdiv.sp and expgen.sp had changed. return_to_avss also patched only the schematic, which no bench simulates once the leaf is extracted.

## Fix

expgen holds two 0 V sources (vbra, vbrb) between expcore's DA and DB and expdiv's inputs, and modeshift and the model bench read the branch currents there. They carry the switch's whole branch in either mode, so the off switch's leakage is now counted too. modeshift gave 0.0436 % before and 0.0410 % after at tt, the difference coming mostly from expctl's resistors written as their drawn bars. gainlin finds M5 in the netlist that signoff gives by its drain, gate and source nets (device_probe in oroagc/testbench.py). Its figures at tt were the same to the last digit on the schematic before expdiv was drawn.

return_to_avss now moves the replica's source to AVSS in both expdiv's script and its schematic, so the extracted leaf carries the fault and LVS still matches, and both patches were made again against the current files.

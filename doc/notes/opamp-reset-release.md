# Op-amp: reset release and detector threshold

Before each decision, stage1 and OUT are shorted so that xm6 is diode-connected at its trip point. The first version used a minimum transmission gate. When it opened, stage1 received about 1.4 mV of charge, which the slow first stage could not remove within 0.5 us. That much charge is worth roughly 30 uV at the input. The detector (xm7) was also a narrower device than xm6 and tripped about 80 mV above the reset level, so every positive decision needed extra swing.

The switch is now an NMOS with a half-size dummy on each side, and xm6 is built as four copies of xm7. With these changes the detector trips at the reset level. At tt, every ±31 uV decision comes out right from either starting rail. The positive side still has the least margin: after a -1 mV decision it fails between +22 and +31 uV. If the calibration has to resolve finer than half an LSB, speed up the first stage before you trim the switch sizes.

Figures in this note are from the schematic at tt, from the op-amp's block decks, which are not part of the project.

## The precharge switch's kick

The stage reset and the precharge switch of the Miller capacitor's output plate first opened together when STROBE rose. The switch's charge reached stage1 through the capacitor while stage1 was still tied to OUT, a kick of about -4 mV, and every die in the calibrate bench was left about -180 uV off at tt, ss_cold and ff_hot. The stage reset now opens after a starved inverter's delay, so stage1 settles back before the first stage is released. With 50 fF in that inverter the delay was 28 ns at ff_hot, stage1 was still 1.4 to 3.2 mV off at release, and the dice there ended about 45 uV low. With 100 fF the delay is 49 ns at ff_hot. The attempts and their figures are in the record of the op-amp's trimmed offset.

Figures in this section are from the schematic with the generator core extracted, from `signoff sim signoff/oroagc.toml calibrate --corner CORNER --samples 16`, and from the same deck at ff_hot with the op-amp's nodes saved.

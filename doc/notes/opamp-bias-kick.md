# Op-amp: calibration kicked the shared bias lines

In calibration, OUT and the detector node swing rail to rail, and the detector's current source and the second-stage load drop out of saturation. When they were gated from VBP and VBPC directly, VBPC moved by up to 40 mV on every decision. The tail units share VBPC, so the tail current and the pair's common mode moved too. The first-stage mirror pole is slow, so the common-mode step reached stage1 as a differential error of about 5 mV, and every decision at half an LSB came out low.

The tail and the second-stage and detector loads now take separate RC-filtered copies of VBP and VBPC. Each filter is a long NMOS, gate at AVDD, into 0.8 pF of MIM to AVDD. The filter also keeps these kicks off the lines that the generator uses while it is being trimmed in the same cycles. If you move the detector or the second stage back onto the shared lines, repeat the calibration-decision check.

Figures in this note are from the schematic at tt, from the op-amp's block decks, which are not part of the project.

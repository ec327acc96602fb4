* Bias mirror

.subckt bias AVDD AVSS IBIAS VBN VBNC VBP VBPC

* The other blocks count in units of 0.5 uA: an nfet_01v8 W=1 L=4 at VBN
* under an nfet_01v8 W=1 L=2 at VBNC, or a pfet_01v8 W=4 L=4 at VBP under a
* pfet_01v8 W=4 L=2 at VBPC. The diode's own VDS is larger than the users',
* so a unit carries about 0.47 uA at tt.

* input diode and NMOS cascode gate, both from IBIAS alone
* The lines form no loop, so they come up with the reference current and
* need no start-up device.
xrc  IBIAS VBN AVSS sky130_fd_pr__res_high_po w=1 l=104 $ 34 kOhm, puts VBNC 0.17 V above VBN
xn1  VBN VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ ten 0.5 uA units; m shares one mismatch draw, acceptable for the reference
xcf  VBN AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, quiets the line
xrt  IBIAS VBNC AVSS sky130_fd_pr__res_high_po w=1 l=20 $ carries no DC, filters the pin from the cascode gates
xct  VBNC AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* PMOS diode, two units pulled by NMOS units
xn3  n3 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ 1 uA into the PMOS diode
xn3c VBP VBNC n3 AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ cascode
xp3c VBP VBPC p3 AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ cascode, keeps the diode's VSD equal to the users'
xp3  p3 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ diode, two units

* PMOS cascode gate, one unit out of a long diode
xn4  n4 VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit sink
xn4c VBPC VBNC n4 AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
xp4  VBPC VBPC AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode, about 0.25 V more VSG than a unit

.ends bias

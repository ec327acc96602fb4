* Generator divider

.subckt expdiv AVDD AVSS DA DB CAL VGEN ISNA ISNB VBT VBP VBPC

* CAL complement
xci1   calb CAL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xci2   calb CAL AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* branch steering, fold diode in operation, sense pin during CAL
xsfa   DA calb FA AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 mV drop at 7 uA
xssa   DA CAL ISNA AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the fold switch
xsfb   DB calb FB AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches branch A
xssb   DB CAL ISNB AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches branch A

* fold mirrors, NMOS then PMOS, 1:1
xfa    FA FA AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, keeps DA near 0.55 V at the sense voltage
xfao   PA FA AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:1
xpa    PA PA AVDD AVDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ W/L 16 keeps VSD near 0.1 V at 9 uA, so the copy holds with VG5 0.25 V below AVDD
xpao   VG5 PA AVDD AVDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ denominator into R
xfb    FB FB AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches FA
xfbo   PB FB AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:1
xpb    PB PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ matches PA
xpbo   VGEN PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.6 as=18.6 pd=128.6 ps=128.6 $ numerator into M5

* divider R and triode device M5
xr     VG5 RET AVSS sky130_fd_pr__res_high_po w=0.5 l=130 $ 84 kOhm, keeps VG5 0.25 V below AVDD at the bottom of the span at ss_cold and Vov5 out of mobility loss
xm5    VGEN VG5 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ VGEN of 2.1 mV at the bottom of the span at tt, VDS5 below Vov5 at the top

* return divider at 0.36 VGEN
* A ratio below one half also takes up the compression of the quad and the
* gain core at the top of the span.
xdv1   VGEN VHALF AVSS sky130_fd_pr__res_high_po w=0.35 l=691 $ 640 kOhm, loads VGEN by under 1%
xdv2   VHALF AVSS AVSS sky130_fd_pr__res_high_po w=0.35 l=389 $ 360 kOhm

* return node at VT5 + delta + 0.36 VGEN
xrsrc  RIN VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one trim unit, about 18 nA into the stack
xrb    RIN RIN RMID AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the follower's VGS
xra    RMID RMID VHALF AVSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ replica of M5's threshold; W sets delta for the best line over the three corners
xff    RD RIN RET AVSS sky130_fd_pr__nfet_01v8_lvt w=11.8 l=4 ad=3.4 as=3.4 pd=24.4 ps=24.4 $ 28x xrb for 28x its current
xffs   RET RD AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt sinks R's current
xffb   ffb VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA
xffbc  RD VBPC ffb AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xcff   RD AVSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF, 60 degrees of loop margin with 8 uA in R at the bottom of the span

.ends expdiv

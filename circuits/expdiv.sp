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
xr1    VG5 r1 AVSS sky130_fd_pr__res_high_po w=0.5 l=43.33 $ 84 kOhm in three bars, keeps VG5 0.25 V below AVDD at the bottom of the span at ss_cold and Vov5 out of mobility loss
xr2    r1 r2 AVSS sky130_fd_pr__res_high_po w=0.5 l=43.33 $ bar
xr3    r2 RET AVSS sky130_fd_pr__res_high_po w=0.5 l=43.33 $ bar
xm5    VGEN VG5 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ VGEN of 2.1 mV at the bottom of the span at tt, VDS5 below Vov5 at the top

* return divider at 0.36 VGEN
* A ratio below one half also takes up the compression of the quad and the
* gain core at the top of the span.
* The ratio rests on 25 equal units of 40 kOhm, 16 above the tap and 9 below.
xdu1   VGEN du1 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ 640 kOhm in 16 units, loads VGEN by under 1%
xdu2   du1 du2 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu3   du2 du3 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu4   du3 du4 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu5   du4 du5 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu6   du5 du6 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu7   du6 du7 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu8   du7 du8 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu9   du8 du9 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu10  du9 du10 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu11  du10 du11 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu12  du11 du12 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu13  du12 du13 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu14  du13 du14 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu15  du14 du15 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdu16  du15 VHALF AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdl1   VHALF dl1 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ 360 kOhm in 9 units
xdl2   dl1 dl2 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdl3   dl2 dl3 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdl4   dl3 dl4 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdl5   dl4 dl5 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdl6   dl5 dl6 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdl7   dl6 dl7 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdl8   dl7 dl8 AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit
xdl9   dl8 AVSS AVSS sky130_fd_pr__res_high_po w=0.35 l=43.2 $ unit

* return node at VT5 + delta + 0.36 VGEN
xrsrc  RIN VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one trim unit, about 18 nA into the stack
xrb    RIN RIN RMID AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the follower's VGS
xra    RMID RMID VHALF AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of M5's threshold; W sets delta, and W=1 keeps the chain's line and range over the three corners with xff in fingers of xrb's size
xff    RD RIN RET AVSS sky130_fd_pr__nfet_01v8_lvt w=11.76 l=4 nf=28 ad=3.41 as=3.41 pd=24.1 ps=24.1 $ 28 fingers of xrb's size for 28x its current
xffs   RET RD AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt sinks R's current
xffb   ffb VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA
xffbc  RD VBPC ffb AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xcff   RD AVSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF, 60 degrees of loop margin with 8 uA in R at the bottom of the span

* VGEN hold capacitor
* The op-amp's input pair couples its tail into VGEN through its gate capacitance,
* and above the return follower's bandwidth VGEN then moves with the converter
* loop and takes its margin. About 10 pF holds VGEN still there.
xcgen1 VGEN AVSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ two halves of about 5 pF
xcgen2 VGEN AVSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ second half

.ends expdiv

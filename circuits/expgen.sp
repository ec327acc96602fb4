* Pseudo-exponential generator

.subckt expgen AVDD AVSS VCTL VCREF CAL GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 VGEN ISNA ISNB VBN VBNC VBP VBPC

* control reference string, 1 uA from two PMOS units
xsrc1  s1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two bias units
xsrc1c VHI VBPC s1 AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ cascode against AVDD ripple
xrs2   VHI VCREF AVSS sky130_fd_pr__res_high_po w=0.5 l=420 $ 0.25 V at 0.9 uA, clamp level above zero
xrs1   VCREF VLO AVSS sky130_fd_pr__res_high_po w=0.5 l=420 $ 0.25 V at 0.9 uA, clamp level below zero
xrs0   VLO AVSS AVSS sky130_fd_pr__res_high_po w=0.5 l=310 $ puts VLO near 0.2 V, VCREF near 0.45 V

* clamp replicas, about 40 nA each
xrph   GHI GHI VHI VHI sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the high clamp's gate one VSG below VHI
xrphs  GHI VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 40 nA
xrpl   GLO GLO VLO AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the low clamp's gate one VGS above VLO
xrpls  GLO VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 40 nA

* control input, hold switch and clamp
xrc    VCTL ctl_in AVSS sky130_fd_pr__res_high_po w=0.5 l=300 $ 200 kOhm limits the clamp current
xhn1   ctl_in calb VCP AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes VCTL in operation
xhp1   ctl_in CAL VCP AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of the gate
xhn2   VCREF CAL VCP AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the control side to zero during CAL
xhp2   VCREF calb VCP AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half
xclh   AVSS GHI VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=2 ps=2 $ a quarter of its replica, so it leaks little inside the span
xcll   AVDD GLO VCP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about a quarter of its replica

* CAL complement
xci1   calb CAL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xci2   calb CAL AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* shunt current limit, 12 uA each, on a gate line of its own
* The limit bounds the quad's current when the control is driven past the
* clamp, where the cross-coupled pair would otherwise grow with the square.
xl4n   l4n VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one bias unit
xl4nc  l4g VBNC l4n AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
xl4d   l4g l4g AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of one limiter unit
xl4a   s4a l4g AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 $ 24 units, IQ plus 3.8 IQ
xl4b   s4b l4g AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 $ same for branch B

* flipped-voltage followers, IQ = 2.5 uA each
xm3a   YA VCP XA XA sky130_fd_pr__pfet_01v8_lvt w=24 l=8.5 ad=7 as=7 pd=48.6 ps=48.6 $ matched to M1
xm4a   XA YA s4a s4a sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ shunt, regular VT keeps M3a saturated at the bottom of the span
xsa    sa VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ IQ, five units
xsac   YA VBNC sa AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ cascode
xcya   YA AVDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, follower loop compensation
xm3b   YB VCREF XB XB sky130_fd_pr__pfet_01v8_lvt w=24 l=8.5 ad=7 as=7 pd=48.6 ps=48.6 $ matched to M2
xm4b   XB YB s4b s4b sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ shunt
xsb    sb VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ IQ, five units
xsbc   YB VBNC sb AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ cascode
xcyb   YB AVDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* cross-coupled pair, wells on own sources
xm1    DA VCP XB XB sky130_fd_pr__pfet_01v8_lvt w=24 l=8.5 ad=7 as=7 pd=48.6 ps=48.6 $ Vov about 0.21 V at IQ, so +-0.15 V spans u of +-0.7; 204 um2 for offset
xm2    DB VCREF XA XA sky130_fd_pr__pfet_01v8_lvt w=24 l=8.5 ad=7 as=7 pd=48.6 ps=48.6 $ same as M1

* trim bias, one NMOS unit into 27 trim units
xtbn   tbn VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xtbnc  VBT VBNC tbn AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
xtbpc  VBT VBTC tbp AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27 $ cascode of the diode
xtbp   tbp VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27 $ 27 units, so one unit is 18.5 nA
xtbcs  VBTC VBTC AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long diode for the cascode gate
xtbcn  tcn VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xtbcnc VBTC VBNC tcn AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode

* kIQ, numerator 27 units, denominator 11 fixed plus 16 at mid code
xkb    kb VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27 $ 0.2 IQ
xkbc   DB VBTC kb AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=27 $ cascode
xka    ka VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=11 $ fixed part of the denominator's kIQ
xkac   DA VBTC ka AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=11 $ cascode

* trim array, binary units steered into DA or dumped
xt4    t4s VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 $ bit 4, 16 units
xt4c   t4 VBTC t4s AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 $ cascode
xt3    t3s VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 $ bit 3
xt3c   t3 VBTC t3s AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 $ cascode
xt2    t2s VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ bit 2
xt2c   t2 VBTC t2s AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 $ cascode
xt1    t1s VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 $ bit 1
xt1c   t1 VBTC t1s AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 $ cascode
xt0    t0s VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 0, one unit
xt0c   t0 VBTC t0s AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode
xw4    DA g4b t4 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering pair, small to keep charge low
xd4    AVSS GTRIM4 t4 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dump
xw3    DA g3b t3 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering
xd3    AVSS GTRIM3 t3 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dump
xw2    DA g2b t2 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering
xd2    AVSS GTRIM2 t2 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dump
xw1    DA g1b t1 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering
xd1    AVSS GTRIM1 t1 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dump
xw0    DA g0b t0 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering
xd0    AVSS GTRIM0 t0 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dump

* trim bit complements
xi4n   g4b GTRIM4 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi4p   g4b GTRIM4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi3n   g3b GTRIM3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi3p   g3b GTRIM3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi2n   g2b GTRIM2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi2p   g2b GTRIM2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi1n   g1b GTRIM1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi1p   g1b GTRIM1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xi0n   g0b GTRIM0 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xi0p   g0b GTRIM0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* branch steering, fold diode in operation, sense pin during CAL
xsfa   DA calb FA AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 mV drop at 7 uA
xssa   DA CAL ISNA AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the fold switch
xsfb   DB calb FB AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches branch A
xssb   DB CAL ISNB AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches branch A

* fold mirrors, NMOS then PMOS, 1:1
xfa    FA FA AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, keeps DA near 0.55 V at the sense voltage
xfao   PA FA AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:1
xpa    PA PA AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ long L holds the copy as VG5 swings
xpao   VG5 PA AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ denominator into R
xfb    FB FB AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches FA
xfbo   PB FB AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1:1
xpb    PB PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches PA
xpbo   VGEN PB AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ numerator into M5

* divider R and triode device M5
xr     VG5 RET AVSS sky130_fd_pr__res_high_po w=0.5 l=170 $ 110 kOhm, Vov5 of 0.1 to 0.75 V over the span
xm5    VGEN VG5 AVSS AVSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ beta5 near 1 mA/V2, VGEN of 70 mV at the top

* VGEN/2 divider
xdv1   VGEN VHALF AVSS sky130_fd_pr__res_high_po w=0.35 l=540 $ 500 kOhm, loads VGEN by under 1%
xdv2   VHALF AVSS AVSS sky130_fd_pr__res_high_po w=0.35 l=540 $ 500 kOhm

* return node at VT5 + delta + VGEN/2
xrsrc  RIN VBT AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one trim unit, about 18 nA into the stack
xrb    RIN RIN RMID AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the follower's VGS
xra    RMID RMID VHALF AVSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of M5's threshold, W sets delta for the best line at tt
xff    RD RIN RET AVSS sky130_fd_pr__nfet_01v8_lvt w=11.8 l=4 ad=3.4 as=3.4 pd=24.4 ps=24.4 $ 28x xrb for 28x its current
xffs   RET RD AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shunt sinks R's current
xffb   ffb VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA
xffbc  RD VBPC ffb AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xcff   RD AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, follower compensation

.ends expgen

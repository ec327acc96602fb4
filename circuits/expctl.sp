* Generator control input

.subckt expctl AVDD AVSS VCTL VCREF CAL VCP VBN VBP VBPC

* control reference string, 1 uA from two PMOS units
xsrc1  s1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two bias units
xsrc1c VHI VBPC s1 AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ cascode against AVDD ripple
xrs2a  VHI rs2_1 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ 0.25 V at 0.9 uA, clamp level above zero, 420 um in six bars
xrs2b  rs2_1 rs2_2 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs2c  rs2_2 rs2_3 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs2d  rs2_3 rs2_4 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs2e  rs2_4 rs2_5 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs2f  rs2_5 VCREF AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs1a  VCREF rs1_1 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ 0.25 V at 0.9 uA, clamp level below zero, six bars dealt with xrs2's
xrs1b  rs1_1 rs1_2 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs1c  rs1_2 rs1_3 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs1d  rs1_3 rs1_4 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs1e  rs1_4 rs1_5 AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs1f  rs1_5 VLO AVSS sky130_fd_pr__res_high_po w=0.5 l=70 $ bar
xrs0a  VLO rs0_1 AVSS sky130_fd_pr__res_high_po w=0.5 l=77.5 $ puts VLO near 0.2 V, VCREF near 0.45 V, 310 um in four bars
xrs0b  rs0_1 rs0_2 AVSS sky130_fd_pr__res_high_po w=0.5 l=77.5 $ bar
xrs0c  rs0_2 rs0_3 AVSS sky130_fd_pr__res_high_po w=0.5 l=77.5 $ bar
xrs0d  rs0_3 AVSS AVSS sky130_fd_pr__res_high_po w=0.5 l=77.5 $ bar

* clamp replicas, about 40 nA each
xrph   GHI GHI VHI VHI sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the high clamp's gate one VSG below VHI
xrphs  GHI VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 40 nA
xrpl   GLO GLO VLO AVSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the low clamp's gate one VGS above VLO
xrpls  GLO VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 40 nA

* control input, hold switch and clamp
xrca   VCTL rc_1 AVSS sky130_fd_pr__res_high_po w=0.5 l=75 $ 200 kOhm limits the clamp current, 300 um in four bars
xrcb   rc_1 rc_2 AVSS sky130_fd_pr__res_high_po w=0.5 l=75 $ bar
xrcc   rc_2 rc_3 AVSS sky130_fd_pr__res_high_po w=0.5 l=75 $ bar
xrcd   rc_3 ctl_in AVSS sky130_fd_pr__res_high_po w=0.5 l=75 $ bar
xhn1   ctl_in calb VCP AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes VCTL in operation
xhp1   ctl_in CAL VCP AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half of the gate
xhn2   VCREF CAL VCP AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the control side to zero during CAL
xhp2   VCREF calb VCP AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half
xclh   AVSS GHI VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=2 ps=2 $ a quarter of its replica, so it leaks little inside the span
xcll   AVDD GLO VCP AVSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about a quarter of its replica

* CAL complement
xci1   calb CAL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xci2   calb CAL AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

.ends expctl

* loop-break test netlist: a few lines in the form of the extracted core and the divider
.subckt expcore AVDD AVSS VCP VCREF GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 DA DB VBT VBN VBNC VBP VBPC
X9 xa ya s4a s4a sky130_fd_pr__pfet_01v8 ad=8 pd=21.6 as=8 ps=21.6 w=10 l=1
X22 ya VBNC sa AVSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=3.6 as=0.8 ps=3.6 w=1 l=2
X33 xa ya s4a s4a sky130_fd_pr__pfet_01v8 ad=8 pd=21.6 as=8 ps=21.6 w=10 l=1
X142 ya ga xa xa sky130_fd_pr__pfet_01v8_lvt ad=5.2 pd=14.6 as=5.2 ps=14.6 w=6.5 l=8.5
X309 ya AVDD sky130_fd_pr__cap_mim_m3_1 l=44 w=44
X400 gaf2m ga gas2 gas2 sky130_fd_pr__pfet_01v8_lvt ad=4.64 pd=32.6 as=4.64 ps=32.6 w=16 l=20
C1 ya AVSS 1.2f
.ends expcore
.subckt expdiv AVDD AVSS DA DB CAL VGEN ISNA ISNB VBT VBP VBPC
xff    RD RIN RET AVSS sky130_fd_pr__nfet_01v8_lvt w=11.8 l=4 ad=3.4 as=3.4 pd=24.4 ps=24.4
xffs   RET RD AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends expdiv

* Voltage-to-current converter

.subckt vtoi AVDD AVSS GATE VSRC TAIL CAL VPRE VBN VBNC VBP

* gate switch, open during CAL so the comparing op-amp cannot drive the tail
xgn    GATE calb g AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, NMOS half
xgp    GATE CAL g AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half
xpn    VPRE CAL g AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges the gate during CAL
xpp    VPRE calb g AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half
xci1   calb CAL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xci2   calb CAL AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* precharge, a replica of the converter at the bottom of the span
* The loop crosses unity near 25 kHz at the bottom of the span and near 400 kHz
* at the top, so VPRE is the gate voltage of the slow end. From there the top is
* reached by slewing.
xpb    pb VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 50 nA, the current at the bottom of the span
xpbd   pb pb pbs AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of xmc
xpbr   pbs AVSS AVSS sky130_fd_pr__res_high_po w=1 l=104 $ replica of xrs
xpbsw  pb AVDD VPRE AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ always on, isolates the replica from the switches' charge

* converter device and degeneration
xmc    pd g VSRC AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower inside the op-amp loop, 86 nA to 5 uA
xrs    VSRC AVSS AVSS sky130_fd_pr__res_high_po w=1 l=104 $ 35 kOhm, about 5 uA at the top of the span; same type as the loads

* current limit, 6.5 uA in and 13 uA out, drops under 0.1 V below the limit
* The limiter has its own gate line. Its devices sit in triode, and their gate
* capacitance on the shared VBP closed a second loop through the generator.
xlbn   lbn VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one bias unit
xlbnc  lbp VBNC lbn AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
xlbp   lbp lbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of one limiter unit
* mult matches m, so each array's mismatch is that of its summed units. With m alone
* the thirteen units drew one unit's sigma and one die's limit fell below its top current.
xli    sp1 lbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=13 mult=13 $ thirteen units, short L for little gate charge
xlo    sp2 lbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=26 mult=26 $ twice the input side, so the drops match

* tail mirror 1:2
xp1    pd pd sp1 AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ diode, wide for a low VSG at 5 uA
xp2a   TAIL pd sp2 AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ output half, repeated for matching
xp2b   TAIL pd sp2 AVDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ output half

.ends vtoi

* Calibration comparator

.subckt comparator AVDD AVSS ISNA ISNB CAL STROBE GCMP

* sense pair, four segments each
xrsa0  ISNA sa1 AVSS sky130_fd_pr__res_high_po w=1 l=159 $ 52 kOhm segment; 208 kOhm in all puts 3 uA at the fold diode's voltage
xrsa1  sa1 sa2 AVSS sky130_fd_pr__res_high_po w=1 l=159 $ segment
xrsa2  sa2 sa3 AVSS sky130_fd_pr__res_high_po w=1 l=159 $ segment
xrsa3  sa3 AVSS AVSS sky130_fd_pr__res_high_po w=1 l=159 $ segment
xrsb0  ISNB sb1 AVSS sky130_fd_pr__res_high_po w=1 l=159 $ same as branch A
xrsb1  sb1 sb2 AVSS sky130_fd_pr__res_high_po w=1 l=159 $ segment
xrsb2  sb2 sb3 AVSS sky130_fd_pr__res_high_po w=1 l=159 $ segment
xrsb3  sb3 AVSS AVSS sky130_fd_pr__res_high_po w=1 l=159 $ segment

* clock phase
xck1   strobeb STROBE AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xck2   strobeb STROBE AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* StrongARM, PMOS input, outputs reset low
* The tail is a long device and each output carries 18 fF, so the input pair integrates for a
* few ns before the NMOS pair regenerates. With a minimum-length tail the outputs tripped within
* the STROBE edge, and at ff_hot one seed's decisions turned only at -27 mV.
xmt    tail strobeb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail switch, its long channel limits the current that charges the outputs
xm1a   pa ISNA tail AVDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 um2 per side, about 3 mV offset
xm1b   pb ISNB tail AVDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same as xm1a
xm2a   outa outb pa AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled PMOS
xm2b   outb outa pb AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled PMOS
xm3a   outa outb AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled NMOS
xm3b   outb outa AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled NMOS
xcoa   outa AVSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, sets the integration before regeneration
xcob   outb AVSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ same as xcoa
xr1a   outa strobeb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xr1b   outb strobeb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset
xr2a   pa strobeb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset of the inner node
xr2b   pb strobeb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset of the inner node

* output inverters, equal loads on both sides
xia1   na outa AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xia2   na outa AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xib1   nb outb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xib2   nb outb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter

* NAND latch, holds while the StrongARM resets
* CAL low forces q high, so the latch never rests at its balance point and
* draws no current in operation.
xla1   q na lx1 AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-down
xla2   lx1 qb lx0 AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-down
xla0   lx0 CAL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ third NAND input
xla3   q na AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
xla4   q qb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
xla5   q CAL AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ third NAND input
xlb1   qb nb lx2 AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-down
xlb2   lx2 q AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-down
xlb3   qb nb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up
xlb4   qb q AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-up

* output buffer
xob1   qbuf q AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xob2   qbuf q AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xob3   GCMP qbuf AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the logic input
xob4   GCMP qbuf AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the logic input

.ends comparator

* Generator core

.subckt expcore AVDD AVSS VCP VCREF GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 DA DB VBT VBN VBNC VBP VBPC

* gate common mode, one M3 VSG and K below AVDD
* K is the replica's current on R_K, 0.53 V at tt. R_K rises at the slow corner and
* falls at the fast one, which is the way the followers' window moves.
xrq1   RP RP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=8.5 ad=1.39 as=1.39 pd=10.4 ps=10.4 $ two fingers at two sink units, near M3's current density
xrq2   RP RP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=8.5 ad=1.39 as=1.39 pd=10.4 ps=10.4 $ second finger
xrk1   RP rk1 AVSS sky130_fd_pr__res_high_po w=0.35 l=90 $ R_K in six straight bars, about 570 kOhm in all
xrk2   rk1 rk2 AVSS sky130_fd_pr__res_high_po w=0.35 l=90 $ bar
xrk3   rk2 rk3 AVSS sky130_fd_pr__res_high_po w=0.35 l=90 $ bar
xrk4   rk3 rk4 AVSS sky130_fd_pr__res_high_po w=0.35 l=90 $ bar
xrk5   rk4 rk5 AVSS sky130_fd_pr__res_high_po w=0.35 l=90 $ bar
xrk6   rk5 VQ AVSS sky130_fd_pr__res_high_po w=0.35 l=90 $ bar
xrqs   VQ VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ two units, no cascode so VQ can sit at 0.3 V

* level shifters, GA = VQ + VCP - VCREF and GB = VQ
* Their offset adds to the quad's at 1.9% of imbalance per mV, so the pairs are large
* and the mirrors are degenerated.
* Each is a two-stage amplifier with two input pairs, so the pair on VCP and VCREF
* and the pair on the output and VQ carry the same difference. Both shifters see
* the same VCREF and VQ, and the hold switch sits ahead of them, so their
* mismatch is trimmed with the quad's.
xgat1  gas1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two units; no cascode, the tail has 0.3 V at ss_cold
xgap1s gap1m VCP gas1 gas1 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ two W=16 L=20 halves in series, W/L 0.4 over 640 um2; lvt offset is 10.9 mV um
xgap1d gam VCP gap1m gas1 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ drain half
xgar1s gar1m VCREF gas1 gas1 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches xgap1
xgar1d gal VCREF gar1m gas1 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ drain half
xgat2  gas2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two units
xgaf2s gaf2m GA gas2 gas2 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ feedback pair, same as the input pair
xgaf2d gal GA gaf2m gas2 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ drain half
xgaq2s gaq2m VQ gas2 gas2 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches xgaf2
xgaq2d gam VQ gaq2m gas2 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ drain half
xgan1  gal gal gan1 AVSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ mirror diode, 128 um2 near moderate inversion; the mirror node must stay under 0.55 V at ff_hot
xgad1  gan1 AVSS AVSS sky130_fd_pr__res_high_po w=1 l=90 $ 30 kOhm degeneration lowers the mirror's share of the offset
xgan2  gam gal gan2 AVSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ mirror output
xgad2  gan2 AVSS AVSS sky130_fd_pr__res_high_po w=1 l=90 $ matches xgad1
xgao   GA gam AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ output stage at the mirror's density, so no systematic offset
xgal   gals VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two units
xgalc  GA VBPC gals AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ cascode, GA stays below 1.1 V
xgac   gam gaz sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF Miller capacitor; the quad gates, about 5 pF, are the second pole
xgaz1  gaz gaz1 AVSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 280 kOhm in three bars, puts the zero on the second pole
xgaz2  gaz1 gaz2 AVSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bar
xgaz3  gaz2 GA AVSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bar
xgbt1  gbs1 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ shifter B, the same as shifter A
xgbp1s gbp1m VCREF gbs1 gbs1 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ input at zero control
xgbp1d gbm VCREF gbp1m gbs1 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ drain half
xgbr1s gbr1m VCREF gbs1 gbs1 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches xgbp1
xgbr1d gbl VCREF gbr1m gbs1 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ drain half
xgbt2  gbs2 VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two units
xgbf2s gbf2m GB gbs2 gbs2 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ feedback pair, same as the input pair
xgbf2d gbl GB gbf2m gbs2 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ drain half
xgbq2s gbq2m VQ gbs2 gbs2 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches xgbf2
xgbq2d gbm VQ gbq2m gbs2 sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ drain half
xgbn1  gbl gbl gbn1 AVSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ mirror diode, 128 um2 near moderate inversion; the mirror node must stay under 0.55 V at ff_hot
xgbd1  gbn1 AVSS AVSS sky130_fd_pr__res_high_po w=1 l=90 $ 30 kOhm degeneration lowers the mirror's share of the offset
xgbn2  gbm gbl gbn2 AVSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ mirror output
xgbd2  gbn2 AVSS AVSS sky130_fd_pr__res_high_po w=1 l=90 $ matches xgbd1
xgbo   GB gbm AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ output stage
xgbl   gbls VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ two units
xgblc  GB VBPC gbls AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ cascode
xgbc   gbm gbz sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
xgbz1  gbz gbz1 AVSS sky130_fd_pr__res_high_po w=0.35 l=100 $ nulling resistor in three bars
xgbz2  gbz1 gbz2 AVSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bar
xgbz3  gbz2 GB AVSS sky130_fd_pr__res_high_po w=0.35 l=100 $ bar

* shunt current limit, 12 uA each, on a gate line of its own
* The limit bounds the quad's current when the control is driven past the
* clamp, where the cross-coupled pair would otherwise grow with the square.
xl4n   l4n VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one bias unit
xl4nc  l4g VBNC l4n AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
xl4d   l4g l4g AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of one limiter unit
xl4a   s4a l4g AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 $ 24 units, IQ plus 3.8 IQ
xl4b   s4b l4g AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 $ same for branch B

* sink gate line, one bias unit into a diode of the sinks' own size
* A long sink matches four times better than the bias block's L=4 unit but carries
* more current at the same gate voltage, so it gets a diode of its own.
xqp    qp VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit
xqpc   VBQ VBPC qp AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xqd    VBQ VBQ AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, the same size as one sink unit

* flipped-voltage followers, IQ = 2.5 uA each
xm3a   YA GA XA XA sky130_fd_pr__pfet_01v8_lvt w=26 l=8.5 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ matched to M1
xm4a   XA YA s4a s4a sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ shunt, regular VT keeps M3a saturated at the bottom of the span
xsa    sa VBQ AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ IQ, five units of 64 um2, since each sink's error moves VSG3
xsac   YA VBNC sa AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ cascode
xcya   YA AVDD sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ about 4 pF, dominant pole of the follower loop for 60 degrees at every corner
xm3b   YB GB XB XB sky130_fd_pr__pfet_01v8_lvt w=26 l=8.5 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ matched to M2
xm4b   XB YB s4b s4b sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ shunt
xsb    sb VBQ AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ IQ, five units of 64 um2, since each sink's error moves VSG3
xsbc   YB VBNC sb AVSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ cascode
xcyb   YB AVDD sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ about 4 pF

* cross-coupled pair, wells on own sources
xm1    DA GA XB XB sky130_fd_pr__pfet_01v8_lvt w=26 l=8.5 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ W/L 3.1, the widest that keeps the line error at ss_cold under 0.9 dB; 221 um2
xm2    DB GB XA XA sky130_fd_pr__pfet_01v8_lvt w=26 l=8.5 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ same as M1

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

.ends expcore

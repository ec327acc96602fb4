* Converter op-amp

.subckt opamp AVDD AVSS INP INN OUT CAL STROBE OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OCMP VPRE VBN VBNC VBP VBPC

* invert CAL
xcali_p calb CAL AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter, twice the NMOS width
xcali_n calb CAL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device

* reset while CAL is high and STROBE low
xrst_p1 rst_mid calb AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR series pull-up
xrst_p2 reset STROBE rst_mid AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR series pull-up
xrst_n1 reset calb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xrst_n2 reset STROBE AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xrsti_p resetb reset AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xrsti_n resetb reset AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
* delay the stage reset behind the precharge switch
* When STROBE rose, xpre and xrsw opened together and the precharge switch's charge reached stage1
* through Cc while stage1 was still tied to OUT, a -4 mV kick that biased every decision toward a
* high OUT. xrsw now opens about 50 ns after reset falls at ff_hot, later at the slower corners,
* so stage1 settles back first. With half the capacitor it opened after 28 ns at ff_hot, and the
* kick that remained left every die there about 45 uV low.
xdl1_p rdl1 reset AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved pull-up, its long channel sets the delay
xdl1_n rdl1 reset AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast pull-down, so the reset itself starts at once
xdl1_c rdl1 AVSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF for the starved pull-up to charge
xdl2_p reset_d rdl1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter squares the slow ramp
xdl2_n reset_d rdl1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xdl3_p resetb_d reset_d AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter for the dummies
xdl3_n resetb_d reset_d AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device

* invert trim bits
xti4_p trimb4 OTRIM4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xti4_n trimb4 OTRIM4 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xti3_p trimb3 OTRIM3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xti3_n trimb3 OTRIM3 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xti2_p trimb2 OTRIM2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xti2_n trimb2 OTRIM2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xti1_p trimb1 OTRIM1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xti1_n trimb1 OTRIM1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device
xti0_p trimb0 OTRIM0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic inverter
xti0_n trimb0 OTRIM0 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device

* filter bias lines
* The tail and the second-stage loads take separate RC-filtered copies of VBP and VBPC. During
* calibration OUT and the detector swing rail to rail and kicked the shared VBPC by up to 40 mV.
xft_p tail_bp AVDD VBP AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 300 kOhm, no DC current
xft_pc tail_bpc AVDD VBPC AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 200 kOhm
xfl_p load_bp AVDD VBP AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ filter resistor
xfl_pc load_bpc AVDD VBPC AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ filter resistor
xct_p tail_bp AVDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, tens of ns against the kicks
xct_pc tail_bpc AVDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xcl_p load_bp AVDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xcl_pc load_bpc AVDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* tail units, one per trim bit
xt4 tcas4 tail_bp AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, its own draw for equal steps
xt4c tbit4 tail_bpc tcas4 AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
xt3 tcas3 tail_bp AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
xt3c tbit3 tail_bpc tcas3 AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
xt2 tcas2 tail_bp AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
xt2c tbit2 tail_bpc tcas2 AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
xt1 tcas1 tail_bp AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
xt1c tbit1 tail_bpc tcas1 AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
xt0 tcas0 tail_bp AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
xt0c tbit0 tail_bpc tcas0 AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode

* steer tail units along the source string
* Moving a unit k segments toward source_n adds k x 0.5 uA x 125 Ohm (one LSB per segment) to the
* effective input. Bit 0 steps from tap 7 to tap 8, so code 10000 sits at the centre.
xs4a source_p OTRIM4 tbit4 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ series with a current source, so on-resistance is free
xs4b source_n trimb4 tbit4 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as its partner
xs3a tap4 OTRIM3 tbit3 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
xs3b tap12 trimb3 tbit3 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
xs2a tap6 OTRIM2 tbit2 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
xs2b tap10 trimb2 tbit2 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
xs1a tap7 OTRIM1 tbit1 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
xs1b tap9 trimb1 tbit1 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
xs0a tap7 OTRIM0 tbit0 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch
xs0b tap8 trimb0 tbit0 AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ steering switch

* half-LSB unit, one tap apart in calibration and in operation
* The binary search ends on the code just below the trip point, so without this unit every die was
* left between -62 and 0 uV. A quarter-microamp unit moved by one segment shifts the trip point by half
* an LSB in calibration only, which centres the residual on zero.
xth tcash tail_bp AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit source, the same length
xthc tbith tail_bpc tcash AVDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit cascode
xsha tap7 calb tbith AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on in calibration
xshb tap8 CAL tbith AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on in operation, at the string's centre

* source string
xr01 source_p tap1 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ 125 Ohm, one LSB at 0.5 uA
xr02 tap1 tap2 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr03 tap2 tap3 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr04 tap3 tap4 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr05 tap4 tap5 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr06 tap5 tap6 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr07 tap6 tap7 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr08 tap7 tap8 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr09 tap8 tap9 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr10 tap9 tap10 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr11 tap10 tap11 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr12 tap11 tap12 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr13 tap12 tap13 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr14 tap13 tap14 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr15 tap14 tap15 AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment
xr16 tap15 source_n AVSS sky130_fd_pr__res_high_po w=5.73 l=0.92 $ unit segment

* select inverting input
xinn_sw inn_gate calb INN AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inputs sit near AVSS, so one NMOS conducts well
xinp_sw inn_gate CAL INP AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the pair during calibration
xinp_bal inp_gate AVDD INP AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, gives xm1 the gate resistance that xm2 sees

* input pair
* Tie each well to its own source. A shared well would scale the trim step by the body factor.
xm1 stage1 inp_gate source_p source_p sky130_fd_pr__pfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ regular VT keeps the drain saturated at 0 V input, area for offset
xm2 mirror inn_gate source_n source_n sky130_fd_pr__pfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches xm1

* first stage load
xm3 mirror mirror AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and strong inversion, small offset share
xm4 stage1 mirror AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm3

* second stage
xm6a OUT stage1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ current density of xm4 for low systematic offset
xm6b OUT stage1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four copies of xm7, so the detector trips at the reset level
xm6c OUT stage1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of xm7
xm6d OUT stage1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of xm7
xo out_cas load_bp AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four units, 2 uA
xoc OUT load_bpc out_cas AVDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four unit cascodes

* compensate, open during calibration
* Above the zero the loop gain flattens at about gm1 (Rz + Rsw - 1/gm6) times the
* converter's gain, so the switch counts as part of Rz. A minimum switch sat near
* threshold at OUT's 0.8 V at ss_cold, swung from 4 to 90 kOhm over the mismatch
* seeds and lifted that plateau above unity on some dice. The lvt switch stays
* under 2 kOhm.
xcc1 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ half of Cc, 4.6 pF in all for the 35 kOhm converter
xcc2 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ half of Cc
xrz1 comp rz1 AVSS sky130_fd_pr__res_high_po w=0.35 l=17 $ nulling resistor, five segments for 1.05 to 1.35/gm of xm6 over the corners
xrz2 rz1 rz2 AVSS sky130_fd_pr__res_high_po w=0.35 l=17 $ nulling segment
xrz3 rz2 rz3 AVSS sky130_fd_pr__res_high_po w=0.35 l=17 $ nulling segment
xrz4 rz3 rz4 AVSS sky130_fd_pr__res_high_po w=0.35 l=17 $ nulling segment
xrz5 rz4 comp_sw AVSS sky130_fd_pr__res_high_po w=0.35 l=17 $ nulling segment
xcsw_n comp_sw calb OUT AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ transmission gate, lvt for overdrive at OUT's level with body effect
xcsw_p comp_sw CAL OUT AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ transmission gate, conducts when OUT rises toward AVDD

* hold the Miller capacitor's output plate at the converter's precharge in reset
* When CAL falls the capacitor takes OUT with it, so OUT starts at the gate
* voltage of the converter at the bottom of the span instead of where the plate floated.
* The plate floats while STROBE is high, so the capacitor never loads stage1
* during a decision.
xpre_n comp_sw reset VPRE AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, on in reset
xpre_p comp_sw resetb VPRE AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate

* reset both stages to their trip point
xrsw stage1 reset_d OUT AVSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NMOS only, both ends sit near 0.75 V
xrsw_d1 stage1 resetb_d stage1 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half-size dummy takes back the charge the switch leaves on stage1
xrsw_d2 OUT resetb_d OUT AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same on the OUT side

* detect decision
xm7 detect OUT AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=5.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one xm6 copy at a quarter of its current
xd det_cas load_bp AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source
xdc det_sw load_bpc det_cas AVDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
xden detect calb det_sw AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable, series with a current source
xdpd detect calb AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the detector low outside calibration
xdi_p decide detect AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long devices limit crossover current near the trip point
xdi_n decide detect AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long device
xoi_p OCMP decide AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ output inverter
xoi_n OCMP decide AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic device

* hold the non-inverting input
* The pair's 5 pF of Cgs couples VSRC into VGEN through the shared sources. Near
* the loop's crossing at ff_hot VGEN moved with VSRC at -11 dB, which cost 9 degrees
* of phase margin without these plates. They sit on INP so that both gates stay
* symmetric during calibration, and last in the file so that the mismatch draws
* of the devices above keep their order.
xcin1 INP AVSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ quarter of 9.2 pF on VGEN, with the divider's 10 pF
xcin2 INP AVSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ quarter
xcin3 INP AVSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ quarter
xcin4 INP AVSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34 $ quarter

.ends opamp

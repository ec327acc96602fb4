* Two-level case for the area estimate

.subckt unit A B AVSS AVDD
xn1 A B AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ 3 um2
xp1 A B AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4
+ l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, continued
* xp2 A B AVDD AVDD sky130_fd_pr__pfet_01v8 w=100 l=100 (commented out)
xr1 A B AVSS sky130_fd_pr__res_high_po w=1 l=10 $ 10 um2
xc1 A AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 100 um2
.ends unit

.subckt pair A B AVSS AVDD
xu1 A B AVSS AVDD unit
xu2 B A AVSS AVDD unit
xr2 A B AVSS sky130_fd_pr__res_high_po w=0.5 l=20 mult=2 $ 20 um2
xinv A B AVSS AVSS AVDD AVDD sky130_fd_sc_hd__inv_1
.ends pair

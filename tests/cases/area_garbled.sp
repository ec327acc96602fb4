* A device without its length

.subckt broken A B AVSS
xn1 A B AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends broken

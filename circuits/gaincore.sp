* Weak-inversion gain core

.subckt gaincore AVSS VINP VINN VOUTP VOUTN TAIL

* input pair in four fingers a side, wells on the tail
xmp1   VOUTN VINP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=201 ps=201 $ W/L 200 a side in all, near weak inversion at 5 uA
xmp2   VOUTN VINP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=201 ps=201 $ finger
xmp3   VOUTN VINP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=201 ps=201 $ finger
xmp4   VOUTN VINP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=201 ps=201 $ finger
xmn1   VOUTP VINN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=201 ps=201 $ same as xmp1
xmn2   VOUTP VINN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=201 ps=201 $ finger
xmn3   VOUTP VINN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=201 ps=201 $ finger
xmn4   VOUTP VINN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=201 ps=201 $ finger

* loads to AVSS
xrlp   VOUTP AVSS AVSS sky130_fd_pr__res_high_po w=1 l=492 $ 160 kOhm, 0.8 V common mode at a 10 uA tail
xrln   VOUTN AVSS AVSS sky130_fd_pr__res_high_po w=1 l=492 $ same as xrlp

.ends gaincore

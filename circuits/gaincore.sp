* Weak-inversion gain core

.subckt gaincore AVSS VINP VINN VOUTP VOUTN TAIL

* input pair, wells on the tail
xmp    VOUTN VINP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=281 ps=281 $ W/L 400, weak inversion up to a 10 uA tail
xmn    VOUTP VINN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=281 ps=281 $ same as xmp

* loads to AVSS
xrlp   VOUTP AVSS AVSS sky130_fd_pr__res_high_po w=1 l=340 $ 110 kOhm, 24 dB at a 10 uA tail and a 0.55 V common mode
xrln   VOUTN AVSS AVSS sky130_fd_pr__res_high_po w=1 l=340 $ same as xrlp

.ends gaincore

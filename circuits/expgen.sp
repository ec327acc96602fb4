* Pseudo-exponential generator

.subckt expgen AVDD AVSS VCTL VCREF CAL GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 VGEN ISNA ISNB VBN VBNC VBP VBPC
xctl  AVDD AVSS VCTL VCREF CAL VCP VBN VBP VBPC expctl
xcore AVDD AVSS VCP VCREF GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 DA DB VBT VBN VBNC VBP VBPC expcore
xdiv  AVDD AVSS DAD DBD CAL VGEN ISNA ISNB VBT VBP VBPC expdiv

* branch current probes
* The leaves are drawn, so their devices carry extracted names; the benches read
* the branch currents here instead.
vbra  DA DAD 0
vbrb  DB DBD 0
.ends expgen

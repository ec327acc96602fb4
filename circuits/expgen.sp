* Pseudo-exponential generator

.subckt expgen AVDD AVSS VCTL VCREF CAL GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 VGEN ISNA ISNB VBN VBNC VBP VBPC
xctl  AVDD AVSS VCTL VCREF CAL VCP VBN VBP VBPC expctl
xcore AVDD AVSS VCP VCREF GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 DA DB VBT VBN VBNC VBP VBPC expcore
xdiv  AVDD AVSS DA DB CAL VGEN ISNA ISNB VBT VBP VBPC expdiv
.ends expgen

* oroagc analog core

.subckt oroagc_core AVDD AVSS IBIAS VINP VINN VOUTP VOUTN VCTL VCREF CAL
+ GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 STROBE GCMP OCMP

xbias AVDD AVSS IBIAS VBN VBNC VBP VBPC bias
xgen  AVDD AVSS VCTL VCREF CAL GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 VGEN ISNA ISNB VBN VBNC VBP VBPC expgen
xamp  AVDD AVSS VGEN VSRC OPOUT CAL STROBE OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 OCMP VPRE VBN VBNC VBP VBPC opamp
xvi   AVDD AVSS OPOUT VSRC TAIL CAL VPRE VBN VBNC VBP vtoi
xgc   AVSS VINP VINN VOUTP VOUTN TAIL gaincore
xcmp  AVDD AVSS ISNA ISNB CAL STROBE GCMP comparator

* estimated wire loads, about 0.1 fF/um of metal 2
* Every one of these nets runs between blocks, which are not placed together yet,
* so none is inside a drawn leaf's extraction.
cw_vgen  VGEN  AVSS 20f
cw_vsrc  VSRC  AVSS 20f
cw_opout OPOUT AVSS 15f
cw_tail  TAIL  AVSS 30f
cw_outp  VOUTP AVSS 30f
cw_outn  VOUTN AVSS 30f
cw_isna  ISNA  AVSS 40f
cw_isnb  ISNB  AVSS 40f
cw_vcref VCREF AVSS 20f
cw_vbn   VBN   AVSS 50f
cw_vbp   VBP   AVSS 50f

.ends oroagc_core

loopseeds: converter loop gain at the top of the span, one mismatch sample
.include circuits/expgen.sp

.control
set ends = ( 0.15 )
.endc

.include benches/converter_loop.inc
.end

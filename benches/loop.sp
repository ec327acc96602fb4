loop: converter loop gain at both ends of the span, nominal die
.include circuits/expgen.sp

.control
set ends = ( -0.15 0.15 )
.endc

.include benches/converter_loop.inc
.end

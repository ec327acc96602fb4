# oroagc build

.PHONY: cosim
cosim: build/sar_cosim.so

# vlnggen names the library after its first source ending in .v and passes
# over .sv names, so the wrapper is linked in under a .v name. ngspice exits
# with 0 even when Verilator fails, so the rule checks for the library itself.
build/sar_cosim.so: rtl/sar.sv rtl/sar_cosim.sv
	mkdir -p build
	rm -f $@
	ln -sf ../rtl/sar_cosim.sv build/sar_cosim.v
	cd build && ngspice -- vlnggen --top-module sar_cosim sar_cosim.v ../rtl/sar.sv
	test -f $@

# SAR timing constraints

set period 1000.0

# Calibration clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# STROBE is clk inverted and gated by the search state, and it clocks the
# comparators outside. It is timed as a clock of its own, derived from clk
# through logic only, so that its latency never runs through the enable
# register. The port is a clock source, so it has no output delay of its own
# and the timer lists it as an unconstrained endpoint.
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports strobe]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {rst_n gcmp ocmp}]
set_load 0.02 [all_outputs]

# Comparators: each decides within 100 ns of STROBE rising, and may clear its
# decision as soon as STROBE falls at the capturing clk edge.
set_input_delay -clock strobe -max 100.0 [get_ports {gcmp ocmp}]
set_input_delay -clock clk -min 0.0 -add_delay [get_ports {gcmp ocmp}]

# Reset is taken as changing at a clk edge, so that its recovery path is timed
# within one cycle.
set_input_delay -clock clk 0.0 [get_ports rst_n]

# RST_N comes from outside with no timing to clk. Its release is taken by the
# one synchronising flop, and on the first edge after release every other flop
# loads its reset value again, so a removal check on the reset tree has no
# meaning and is removed.
set_false_path -hold -from [get_ports rst_n]

# Trim words: the trim DACs and the generator settle in the 400 ns before the
# next STROBE, and the new word is launched by the edge that captures the last
# decision, so it needs no hold beyond that edge.
set_output_delay -clock strobe -max 400.0 [get_ports {gtrim[*] otrim[*]}]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports {gtrim[*] otrim[*]}]

# CAL and DONE: the analog switches and the outside read them within the
# cycle, 100 ns after the edge that launches them.
set_output_delay -clock clk -max [expr {$period - 100.0}] [get_ports {cal done}]
set_output_delay -clock clk -min 0.0 [get_ports {cal done}]

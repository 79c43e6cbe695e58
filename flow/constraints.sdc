# Constraints of the rotation sequencer

current_design mixer_sequencer

# Clock
# clk8 is LO/8 at the top LO frequency of 770 MHz
create_clock -name clk8 -period 10.390 [get_ports clk8]
set period 10.390

# flow/post_cts.tcl and flow/corner_slack.tcl read this file again with
# ::clock_tree_built set, and from then on the clock is timed through its real
# wires and the inverters of the falling-edge registers
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Reset
# rst_n is asynchronous by design, and its release reaches the registers only
# through the two-register synchroniser, so no path from it is timed
set_false_path -from [get_ports rst_n]

# Integrate lines
# clk8 rises 0.2 ns ahead of lo_in, and each line must reach its latch 0.1 to
# 1.2 ns after the latch closes (rows int_arrival_early and int_arrival_late).
# With the LO driver's delay stage in between, that leaves the sequencer a
# clock-to-output of 0.2 to 1.2 ns from the rising edge of clk8 at its port.
set integrate_lines [get_ports {int_a* int_b*}]
# -max 10.390 - 1.2 = 9.190 ns before the next edge, so at most 1.2 ns after this one
set_output_delay -clock clk8 -max [expr {$period - 1.2}] $integrate_lines
# -min -0.2 ns, so the hold check asks for at least 0 - (-0.2) = 0.2 ns after the same edge
set_output_delay -clock clk8 -min -0.2 $integrate_lines

# Dump and reset lines
# Registered on the falling edge of clk8, and settled within 3 ns of it
set bank_lines [get_ports {dump_a dump_b rst_a rst_b}]
# -max 10.390 - 3.0 = 7.390 ns before the next falling edge, so at most 3.0 ns after this one
set_output_delay -clock clk8 -clock_fall -max [expr {$period - 3.0}] $bank_lines
# -min 0, so no earlier than the falling edge itself
set_output_delay -clock clk8 -clock_fall -min 0 $bank_lines

# Loads
# 10 fF of route and about 2 fF of gate on every line (pF)
set_load 0.012 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

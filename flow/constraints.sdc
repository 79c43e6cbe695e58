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
# The LO driver captures each line on the falling edge of its master clock,
# which follows the first rising edge of lo_in after the launching clk8 edge,
# and clk8 leads lo_in by 0.15 to 0.25 ns. At 770 MHz, the rate with the least
# room, the capture bench puts that edge 1.086 ns after lo_in at ss_cold with
# a setup time of 0.159 ns, and 0.896 ns after lo_in at ff_hot with a hold time
# of -0.039 ns, so a line may change from
#   0.25 + 0.896 - 1.299 - 0.039 = -0.192 ns (fast, most lead)
# to 0.15 + 1.086 - 0.159 = 1.077 ns (slow, least lead) after clk8.
# The rows hold 0.15 ns of margin on both sides with the sequencer's cells in
# SPICE, which put the latest line at 0.53 ns at ss_cold. The slow Liberty here
# puts the same line about 0.4 ns later, so this window leaves the margin to
# that pessimism and the derate, and it is never looser than the capture itself.
set integrate_early_ns 0
set integrate_late_ns 1.077
set integrate_lines [get_ports {int_a* int_b*}]
# -max 10.390 - 1.077 = 9.313 ns before the next edge
set_output_delay -clock clk8 -max [expr {$period - $integrate_late_ns}] $integrate_lines
# -min 0: the window opens before the clk8 edge, so no line can change too early
set_output_delay -clock clk8 -min [expr {-$integrate_early_ns}] $integrate_lines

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

# Clock input
# The benches drive clk8 through 50 ohm with 50 ps edges (0 to 100%), which is
# 40 ps from 10 to 90%
set_input_transition 0.040 [get_ports clk8]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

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
# The LO driver captures each line on the fall of its master clock that follows
# the first rise of lo after the first rising edge of lo_in after the launching
# clk8 edge, and clk8 leads lo_in by 0.15 to 0.25 ns. At 770 MHz, with the
# sequencer's cells extracted from their layouts and the lines' own edges, the
# capture bench takes a line that changes from 0.09 ns (tt, most lead) to
# 1.11 ns (ss_cold, least lead) after clk8. This window lies inside that one,
# and the rows capture_window_early and capture_window_late hold it there.
set integrate_early_ns 0.12
set integrate_late_ns 1.08
set integrate_lines [get_ports {int_a* int_b*}]
set_output_delay -clock clk8 -max [expr {$period - $integrate_late_ns}] $integrate_lines
set_output_delay -clock clk8 -min [expr {-$integrate_early_ns}] $integrate_lines

# Dump and reset lines
# Registered on the falling edge of clk8, and settled within 3 ns of it
set bank_lines [get_ports {dump_a dump_b rst_a rst_b}]
# -max 10.390 - 3.0 = 7.390 ns before the next falling edge, so at most 3.0 ns after this one
set_output_delay -clock clk8 -clock_fall -max [expr {$period - 3.0}] $bank_lines
# -min 0, so no earlier than the falling edge itself
set_output_delay -clock clk8 -clock_fall -min 0 $bank_lines

# Loads (pF)
# Integrate lines: up to 11.5 fF of route from the floorplan, about 4 fF of wire inside the LO driver
# and the master gate with its latch node behind it, about 7 fF
set_load 0.023 $integrate_lines
# Dump and reset lines: up to 16 fF of route and about 30 fF of wire and switch gates in the bank
set_load 0.046 $bank_lines

# Clock input
# The benches drive clk8 through 50 ohm with 50 ps edges (0 to 100%), which is
# 40 ps from 10 to 90%
set_input_transition 0.040 [get_ports clk8]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

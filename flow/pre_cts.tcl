# No clock tree
# clk8 reaches only fourteen registers within 40 um, and the top level drives
# it from a strong source (50 ohm in the benches), so the tree builder leaves
# the net alone. Its smallest tree, two levels of clkbuf_8, took 0.46 ns of
# the integrate lines' 1.2 ns at the slow corner.
set_cts_config -skip_nets clk8

source [file join [file dirname [info script]] padding.tcl]

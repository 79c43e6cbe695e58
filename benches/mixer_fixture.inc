* Whole circuit: the analog core with the sequencer on standard-cell transistors
.include $ROOT/benches/signal_sources.inc

* LO/8 rising 0.2 ns ahead of lo_in, and the reset
Vclk clk_src 0 pulse(0 {vdd} {tlo-0.2n} {tedge} {tedge} {4*period-tedge} {8*period})
Rclk clk_src clk8 50
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Rrst rst_src rst_n 50

Xdut rf_in lo_in clk8 rst_n out vdd 0 mixer

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/mixer_sequencer.spice

* Whole-circuit fixture: supply, RF source, LO, clk8, reset, IF load
* The deck sets flo, the two tones (pa, fa, pb, fb, in dBm and Hz) and includes this file.

.param period={1/flo} tedge=50p
.param tlo=1.2n trel={24*period+0.35n}
.param tstop={trel+560*period}
.csparam tstop={tstop}
.csparam trec={tstop-256*period}
.csparam vsup={vdd}

* Supply
Vsup vdd 0 {vdd}

* RF source, 50 ohm across the 50 ohm termination; emf holds the open-circuit tones
Vtonea tone_a 0 sin(0 {2*sqrt(100*pwr(10,(pa-30)/10))} {fa})
Vtoneb emf tone_a sin(0 {2*sqrt(100*pwr(10,(pb-30)/10))} {fb})
Rsource emf rf_in 50
Rterm rf_in 0 50

* LO and LO/8, clk8 rising 0.2 ns ahead of lo_in
Vlo lo_src 0 pulse(0 {vdd} {tlo} {tedge} {tedge} {period/2-tedge} {period})
Rlo lo_src lo_in 50
Vclk clk_src 0 pulse(0 {vdd} {tlo-0.2n} {tedge} {tedge} {4*period-tedge} {8*period})
Rclk clk_src clk8 50
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Rrst rst_src rst_n 50

Xdut rf_in lo_in clk8 rst_n out vdd 0 mixer

* Bottom plate of Cc, met3 over substrate, which sits on a node inside the transconductor
Cbottom xdut.xgm.drain 0 9.7f

* IF stage input, 100 fF
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.include $ROOT/spice/mixer.spice
.include $ROOT/spice/mixer_wires.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/mixer_sequencer.spice

* Analog core with the sequencer's outputs from sources
* The integrate, dump and reset lines follow the rotation table with the sequencer's clock-to-output
* at tt as tones sees it (0.27 to 0.33 ns), so that a transient costs a quarter of the whole circuit's.
* The sequencer's own timing is judged by tones and sequencer_cells.
.include $ROOT/benches/signal_sources.inc

* Rotation
* clk8 would rise at tclk + k tslot. The sequencer leaves reset at the falling edge after edge 4 and
* starts A1 at edge 5; dump and reset follow falling edges, half a slot after the integrate lines.
.param tco=0.3n tslot={8*period} tclk={tlo-0.2n} tcycle={64*period}
.param tfirst={tclk+5*tslot+tco} trun={tclk+4.5*tslot+tco}
Via0 ia0_src 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tslot-tedge} {tcycle})
Via1 ia1_src 0 pulse(0 {vdd} {tfirst+tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Via2 ia2_src 0 pulse(0 {vdd} {tfirst+2*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Via3 ia3_src 0 pulse(0 {vdd} {tfirst+3*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vib0 ib0_src 0 pulse(0 {vdd} {tfirst+4*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vib1 ib1_src 0 pulse(0 {vdd} {tfirst+5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vib2 ib2_src 0 pulse(0 {vdd} {tfirst+6*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vib3 ib3_src 0 pulse(0 {vdd} {tfirst+7*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Ria0 ia0_src ia0 50
Ria1 ia1_src ia1 50
Ria2 ia2_src ia2 50
Ria3 ia3_src ia3 50
Rib0 ib0_src ib0 50
Rib1 ib1_src ib1 50
Rib2 ib2_src ib2 50
Rib3 ib3_src ib3 50

* Dump and reset: closed from the start until trun, then one slot each per rotation
Vdump_b dump_b_src dump_b_held pulse(0 {vdd} {tfirst+0.5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vrst_b rst_b_src rst_b_held pulse(0 {vdd} {tfirst+2.5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vdump_a dump_a_src dump_a_held pulse(0 {vdd} {tfirst+4.5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vrst_a rst_a_src rst_a_held pulse(0 {vdd} {tfirst+6.5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vhold_db dump_b_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_rb rst_b_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_da dump_a_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_ra rst_a_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Rdump_b dump_b_src dump_b 50
Rrst_b rst_b_src rst_b 50
Rdump_a dump_a_src dump_a 50
Rrst_a rst_a_src rst_a 50

Xdut rf_in lo_in ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 dump_a dump_b rst_a rst_b out vdd 0 mixer_core

* Bottom plate of Cc, met3 over substrate, which sits on a node inside the transconductor
Cbottom xdut.xgm.drain 0 9.7f

* Analog core with the sequencer's outputs from sources
* The integrate, dump and reset lines follow the rotation table with the clock-to-output and the edges
* that the sequencer's standard cells give at the corner being run, so that a transient costs a quarter
* of the whole circuit's. The sequencer's own timing is judged by sequencer_cells and capture.
.include $ROOT/benches/signal_sources.inc

* Rotation
* clk8 would rise at tclk + k tslot. The sequencer leaves reset at the falling edge after edge 4 and
* starts a0 at edge 5; dump and reset follow falling edges, half a slot after the integrate lines.
* Each line's 50% points fall at the clock-to-output after its clk8 edges, and its ramps take 1.25
* times the 10 to 90% edge.
.param tco_int_rise=0 tco_int_fall=0 tco_bank_rise=0 tco_bank_fall=0
.param edge_int_rise=0 edge_int_fall=0 edge_bank_rise=0 edge_bank_fall=0
.param tslot={8*period} tclk={tlo-0.2n} tcycle={64*period}
.param ramp_int_rise={1.25*edge_int_rise} ramp_int_fall={1.25*edge_int_fall}
.param ramp_bank_rise={1.25*edge_bank_rise} ramp_bank_fall={1.25*edge_bank_fall}
.param tfirst={tclk+5*tslot+tco_int_rise-ramp_int_rise/2}
.param width_int={tslot+tco_int_fall-tco_int_rise-ramp_int_rise/2-ramp_int_fall/2}
.param tbank={tclk+5.5*tslot+tco_bank_rise-ramp_bank_rise/2}
.param width_bank={tslot+tco_bank_fall-tco_bank_rise-ramp_bank_rise/2-ramp_bank_fall/2}
.param trun={tclk+4.5*tslot+tco_bank_fall}

Via0 ia0_src 0 pulse(0 {vdd} {tfirst} {ramp_int_rise} {ramp_int_fall} {width_int} {tcycle})
Via1 ia1_src 0 pulse(0 {vdd} {tfirst+1*tslot} {ramp_int_rise} {ramp_int_fall} {width_int} {tcycle})
Via2 ia2_src 0 pulse(0 {vdd} {tfirst+2*tslot} {ramp_int_rise} {ramp_int_fall} {width_int} {tcycle})
Via3 ia3_src 0 pulse(0 {vdd} {tfirst+3*tslot} {ramp_int_rise} {ramp_int_fall} {width_int} {tcycle})
Vib0 ib0_src 0 pulse(0 {vdd} {tfirst+4*tslot} {ramp_int_rise} {ramp_int_fall} {width_int} {tcycle})
Vib1 ib1_src 0 pulse(0 {vdd} {tfirst+5*tslot} {ramp_int_rise} {ramp_int_fall} {width_int} {tcycle})
Vib2 ib2_src 0 pulse(0 {vdd} {tfirst+6*tslot} {ramp_int_rise} {ramp_int_fall} {width_int} {tcycle})
Vib3 ib3_src 0 pulse(0 {vdd} {tfirst+7*tslot} {ramp_int_rise} {ramp_int_fall} {width_int} {tcycle})
Ria0 ia0_src ia0 50
Ria1 ia1_src ia1 50
Ria2 ia2_src ia2 50
Ria3 ia3_src ia3 50
Rib0 ib0_src ib0 50
Rib1 ib1_src ib1 50
Rib2 ib2_src ib2 50
Rib3 ib3_src ib3 50

* Dump and reset: closed from the start until trun, then one slot each per rotation
Vdump_b dump_b_src dump_b_held pulse(0 {vdd} {tbank} {ramp_bank_rise} {ramp_bank_fall} {width_bank} {tcycle})
Vrst_b rst_b_src rst_b_held pulse(0 {vdd} {tbank+2*tslot} {ramp_bank_rise} {ramp_bank_fall} {width_bank} {tcycle})
Vdump_a dump_a_src dump_a_held pulse(0 {vdd} {tbank+4*tslot} {ramp_bank_rise} {ramp_bank_fall} {width_bank} {tcycle})
Vrst_a rst_a_src rst_a_held pulse(0 {vdd} {tbank+6*tslot} {ramp_bank_rise} {ramp_bank_fall} {width_bank} {tcycle})
Vhold_db dump_b_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_rb rst_b_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_da dump_a_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_ra rst_a_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Rdump_b dump_b_src dump_b 50
Rrst_b rst_b_src rst_b 50
Rdump_a dump_a_src dump_a 50
Rrst_a rst_a_src rst_a 50

Xdut rf_in lo_in ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 dump_a dump_b rst_a rst_b out vdd 0 mixer_core

* Sequencer timing at the corner being run
* Means of clock-to-output and slowest 10 to 90% edges from sequencer_cells on the cells extracted
* from their layouts, 15 fF on each integrate line and 40 fF on each dump and reset line, run at
* commit 595eff6. A corner that has no row here stops the run before any record is written.
.control
let timing_found = 0
if ($temp > 26) & ($temp < 28) & (vsup > 1.79) & (vsup < 1.81)
  alterparam tco_int_rise = 0.471e-9
  alterparam tco_int_fall = 0.461e-9
  alterparam tco_bank_rise = 0.851e-9
  alterparam tco_bank_fall = 0.582e-9
  alterparam edge_int_rise = 374e-12
  alterparam edge_int_fall = 171e-12
  alterparam edge_bank_rise = 637e-12
  alterparam edge_bank_fall = 259e-12
  let timing_found = 1
end
if ($temp > -41) & ($temp < -39) & (vsup > 1.61) & (vsup < 1.63)
  alterparam tco_int_rise = 0.813e-9
  alterparam tco_int_fall = 0.797e-9
  alterparam tco_bank_rise = 1.593e-9
  alterparam tco_bank_fall = 0.946e-9
  alterparam edge_int_rise = 615e-12
  alterparam edge_int_fall = 210e-12
  alterparam edge_bank_rise = 1074e-12
  alterparam edge_bank_fall = 313e-12
  let timing_found = 1
end
if ($temp > 84) & ($temp < 86) & (vsup > 1.97) & (vsup < 1.99)
  alterparam tco_int_rise = 0.355e-9
  alterparam tco_int_fall = 0.327e-9
  alterparam tco_bank_rise = 0.620e-9
  alterparam tco_bank_fall = 0.433e-9
  alterparam edge_int_rise = 319e-12
  alterparam edge_int_fall = 148e-12
  alterparam edge_bank_rise = 535e-12
  alterparam edge_bank_fall = 221e-12
  let timing_found = 1
end
if timing_found = 0
  echo "error: the core fixture has no sequencer timing for $temp C and vdd = $&vsup V"
  quit 1
end
reset
.endc

Integrate-line capture: the sequencer's cells into the LO driver over one rotation

.param flo=770e6 lead=0.2e-9
.param period={1/flo} tedge=50p tdata=100p
.param tlo=0.5n tclk={tlo+2*period-lead} trel={tclk-1.2n}
.param tstop={tlo+84*period}
.csparam tstop={tstop}
.csparam period={period}
.csparam vsup={vdd}
.csparam flo={flo}
.csparam lead={lead}

* KLU and device bypass take the run from 80 to 55 s, and move no figure by 0.1 ps
.option klu bypass=1

* Main and copy LO swings, and the copy's data edges, set by the control section
.param main_swing={vdd} copy_swing=0
.param prior=1 setup_rise=2 setup_fall=2 hold_rise=2 hold_fall=2

Vsup vdd 0 {vdd}
Vvcm vcm 0 0.35

* LO, clk8 and reset through 50 ohm
Vlo lo_src 0 pulse(0 {main_swing} {tlo} {tedge} {tedge} {period/2-tedge} {period})
Rlo lo_src lo_in 50
Vclk clk_src 0 pulse(0 {main_swing} {tclk} {tedge} {tedge} {4*period-tedge} {8*period})
Rclk clk_src clk8 50
Vrst rst_src 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Rrst rst_src rst_n 50

* Sequencer and its routes to the LO driver and the bank
.include $ROOT/spice/mixer_wires.spice
Xseq clk8 rst_n ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 dump_a dump_b rst_a rst_b vdd 0 mixer_sequencer
Cia0 ia0 0 {wire_ia0}
Cia1 ia1 0 {wire_ia1}
Cia2 ia2 0 {wire_ia2}
Cia3 ia3 0 {wire_ia3}
Cib0 ib0 0 {wire_ib0}
Cib1 ib1 0 {wire_ib1}
Cib2 ib2 0 {wire_ib2}
Cib3 ib3 0 {wire_ib3}
Cdump_a dump_a 0 {30e-15+wire_dump_a}
Cdump_b dump_b 0 {30e-15+wire_dump_b}
Crst_a rst_a 0 {30e-15+wire_rst_a}
Crst_b rst_b 0 {30e-15+wire_rst_b}

Xdut lo_in ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 lo lob sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vdd 0 mixer_lo_driver
Xgates lo lob sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vcm bank_gates

* Copy of the driver for the setup and hold times
* It runs only in the characterisation, with the main LO and clk8 stopped. ia0 and ia1 take a rising and
* a falling edge at the setup offset, ia2 and ia3 change back at the hold offset after the test edge, and
* ib0 and ib1 give the nominal clock-to-output with half a cycle of setup.
Vlo_copy copy_src 0 pulse(0 {copy_swing} {tlo} {tedge} {tedge} {period/2-tedge} {period})
Rlo_copy copy_src copy_lo_in 50
Vca0 copy_ia0 0 pwl(0 0 {setup_rise-tdata/2} 0 {setup_rise+tdata/2} {vdd})
Vca1 copy_ia1 0 pwl(0 {vdd} {setup_fall-tdata/2} {vdd} {setup_fall+tdata/2} 0)
Vca2 copy_ia2 0 pwl(0 {vdd} {prior-tdata/2} {vdd} {prior+tdata/2} 0 {hold_rise-tdata/2} 0 {hold_rise+tdata/2} {vdd})
Vca3 copy_ia3 0 pwl(0 0 {prior-tdata/2} 0 {prior+tdata/2} {vdd} {hold_fall-tdata/2} {vdd} {hold_fall+tdata/2} 0)
Vcb0 copy_ib0 0 pwl(0 0 {prior-tdata/2} 0 {prior+tdata/2} {vdd})
Vcb1 copy_ib1 0 pwl(0 {vdd} {prior-tdata/2} {vdd} {prior+tdata/2} 0)
Vcb2 copy_ib2 0 0
Vcb3 copy_ib3 0 0
Xcopy copy_lo_in copy_ia0 copy_ia1 copy_ia2 copy_ia3 copy_ib0 copy_ib1 copy_ib2 copy_ib3 copy_lo copy_lob
+ copy_sa0 copy_sa1 copy_sa2 copy_sa3 copy_sb0 copy_sb1 copy_sb2 copy_sb3 vdd 0 mixer_lo_driver
Xcopy_gates copy_lo copy_lob copy_sa0 copy_sa1 copy_sa2 copy_sa3 copy_sb0 copy_sb1 copy_sb2 copy_sb3 vcm bank_gates

* Bank switch gates and their routes
* Each line carries its route from the floorplan and the wiring inside the drawn bank (its extraction):
* about 5 fF on lo and lob, up to 35 fF on an S_int line and 27 fF on a dump or reset line
.subckt bank_gates lo lob sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vcm
XSLO vcm lo vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB vcm lob vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
Clo lo 0 {5e-15+wire_lo}
Clob lob 0 {5e-15+wire_lob}
XSA0 vcm sa0 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XSA1 vcm sa1 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XSA2 vcm sa2 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XSA3 vcm sa3 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XSB0 vcm sb0 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XSB1 vcm sb1 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XSB2 vcm sb2 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XSB3 vcm sb3 vcm 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
Csa0 sa0 0 {30e-15+wire_sa0}
Csa1 sa1 0 {30e-15+wire_sa1}
Csa2 sa2 0 {30e-15+wire_sa2}
Csa3 sa3 0 {30e-15+wire_sa3}
Csb0 sb0 0 {30e-15+wire_sb0}
Csb1 sb1 0 {30e-15+wire_sb1}
Csb2 sb2 0 {30e-15+wire_sb2}
Csb3 sb3 0 {30e-15+wire_sb3}
.ends bank_gates

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/mixer_sequencer.spice

.control
let half = vsup/2
let tslot = 8*period

* Rotation
* rst_n is released before clk8 edge 0, so a0 is launched by edge 2 and b3 falls at edge 10.
save v(clk8) v(lo_in) v(lo) v(xdut.ckm) v(ia0) v(ia1) v(ia2) v(ia3) v(ib0) v(ib1) v(ib2) v(ib3) v(sa0) v(sa1) v(sa2) v(sa3) v(sb0) v(sb1) v(sb2) v(sb3)
tran 1p $&tstop 0 20p

* Each line edge is timed from the lo_in rising edge that follows its clk8 edge. It must be captured
* on the fall of ckm that follows the next rise of lo, and its S_int edge must lie in the LO-low that
* this edge starts. Taking the edge from lo keeps the count right however long the driver's delay.
* Slacks are kept apart for rising and falling data, as the stage's times differ.
compose setup_slack values 1 1
compose hold_slack values 1 1
let arrivals = vector(16)
let edges = vector(16)
let after_open = 1
let before_close = 1
let line_edge = 0
let low = 0.1*vsup
let high = 0.9*vsup
let index = 0
foreach line a0 a1 a2 a3 b0 b1 b2 b3
  foreach direction rise fall
    meas tran arrival when v(i$line)=$&half $direction=1
    let back = arrival - tslot
    meas tran launch when v(clk8)=$&half rise=1 td=$&back
    meas tran lo_start when v(lo_in)=$&half rise=1 td=$&launch
    meas tran lo_high when v(lo)=$&half rise=1 td=$&lo_start
    meas tran edge when v(xdut.ckm)=$&half fall=1 td=$&lo_high
    let back = edge - 1.5*period
    meas tran previous when v(xdut.ckm)=$&half fall=1 td=$&back
    let arrivals[index] = arrival - lo_start
    let edges[index] = edge - lo_start
    let sense = index % 2
    let setup_slack[sense] = min(setup_slack[sense], edge - arrival)
    let hold_slack[sense] = min(hold_slack[sense], arrival - previous)
    let arrival_ns = (arrival - lo_start)*1e9
    let edge_ns = (edge - lo_start)*1e9
    echo "line i$line $direction: arrival $&arrival_ns ns, capture edge $&edge_ns ns after lo_in"
    meas tran line_low when v(i$line)=$&low $direction=1 td=$&launch
    meas tran line_high when v(i$line)=$&high $direction=1 td=$&launch
    let line_edge = max(line_edge, abs(line_high - line_low))
    meas tran cross_low when v(s$line)=$&low $direction=1 td=$&lo_start
    meas tran cross_high when v(s$line)=$&high $direction=1 td=$&lo_start
    meas tran lo_open when v(lo)=0.8 fall=1 td=$&lo_high
    meas tran lo_close when v(lo)=0.8 rise=1 td=$&lo_open
    let after_open = min(after_open, min(cross_low, cross_high) - lo_open)
    let before_close = min(before_close, lo_close - max(cross_low, cross_high))
    let index = index + 1
  end
end
meas tran test_edge when v(xdut.ckm)=$&half fall=2

* Figures of this run, kept as text because each transient starts a new plot
let value = setup_slack[0]
set setup_slack_rise = "$&value"
let value = setup_slack[1]
set setup_slack_fall = "$&value"
let value = hold_slack[0]
set hold_slack_rise = "$&value"
let value = hold_slack[1]
set hold_slack_fall = "$&value"
set after_open = "$&after_open"
set before_close = "$&before_close"
let value = mean(edges)
set capture_edge = "$&value"
let value = vecmin(arrivals)
set arrival_early = "$&value"
let value = vecmax(arrivals)
set arrival_late = "$&value"
set test_edge = "$&test_edge"
set line_edge = "$&line_edge"

* Setup and hold times of the capture stage
* The copy runs alone for a few cycles with its test edge at the second fall of ckm, where the main run
* has it. Each step moves the four test edges to the middle of their brackets and keeps the half that
* holds the boundary, eight steps in all. A stage passes when its output has crossed half supply within
* 1.1 times the nominal clock-to-output and still holds the new value one LO period after the edge.
let tchar = test_edge + 1.2*period
let prior_edge = test_edge - period/2
alterparam main_swing=0
alterparam copy_swing=$&vsup
alterparam prior=$&prior_edge

* The copy's data ramps are as slow as the slowest line of this run, 10 to 90% over 0.8 of the ramp
let ramp = 1.25*$line_edge
alterparam tdata=$&ramp
set setup_rise_fail = -0.3e-9
set setup_rise_pass = 1.0e-9
set setup_fall_fail = -0.3e-9
set setup_fall_pass = 1.0e-9
set hold_rise_fail = -0.4e-9
set hold_rise_pass = 0.4e-9
set hold_fall_fail = -0.4e-9
set hold_fall_pass = 0.4e-9
set setup_rise_time = $setup_rise_pass
set setup_fall_time = $setup_fall_pass
set hold_rise_time = $hold_rise_pass
set hold_fall_time = $hold_fall_pass
set tchar = "$&tchar"
set prior_edge = "$&prior_edge"
set step = 0
while $step < 8
  let offset = ($setup_rise_fail + $setup_rise_pass)/2
  set setup_rise = "$&offset"
  let moment = $test_edge - offset
  set setup_rise_at = "$&moment"
  let offset = ($setup_fall_fail + $setup_fall_pass)/2
  set setup_fall = "$&offset"
  let moment = $test_edge - offset
  set setup_fall_at = "$&moment"
  let offset = ($hold_rise_fail + $hold_rise_pass)/2
  set hold_rise = "$&offset"
  let moment = $test_edge + offset
  set hold_rise_at = "$&moment"
  let offset = ($hold_fall_fail + $hold_fall_pass)/2
  set hold_fall = "$&offset"
  let moment = $test_edge + offset
  set hold_fall_at = "$&moment"
  alterparam setup_rise=$setup_rise_at
  alterparam setup_fall=$setup_fall_at
  alterparam hold_rise=$hold_rise_at
  alterparam hold_fall=$hold_fall_at
  reset
  save v(xcopy.ckm) v(copy_sa0) v(copy_sa1) v(copy_sa2) v(copy_sa3) v(copy_sb0) v(copy_sb1)
  tran 1p $tchar 0 20p
  let half = vsup/2
  meas tran copy_edge when v(xcopy.ckm)=$&half fall=2
  meas tran nominal_rise when v(copy_sb0)=$&half rise=1 td=$prior_edge
  meas tran nominal_fall when v(copy_sb1)=$&half fall=1 td=$prior_edge
  let due_rise = copy_edge + 1.1*(nominal_rise - copy_edge)
  let due_fall = copy_edge + 1.1*(nominal_fall - copy_edge)
  let later = copy_edge + period
  meas tran sr_due find v(copy_sa0) at=$&due_rise
  meas tran sr_later find v(copy_sa0) at=$&later
  meas tran sf_due find v(copy_sa1) at=$&due_fall
  meas tran sf_later find v(copy_sa1) at=$&later
  meas tran hr_due find v(copy_sa2) at=$&due_fall
  meas tran hr_later find v(copy_sa2) at=$&later
  meas tran hf_due find v(copy_sa3) at=$&due_rise
  meas tran hf_later find v(copy_sa3) at=$&later

* The copy's edge moves by a few ps with its data, so each passing offset is kept as measured
  if (sr_due gt half) & (sr_later gt half)
    set setup_rise_pass = $setup_rise
    let moment = copy_edge - $setup_rise_at
    set setup_rise_time = "$&moment"
  else
    set setup_rise_fail = $setup_rise
  end
  if (sf_due lt half) & (sf_later lt half)
    set setup_fall_pass = $setup_fall
    let moment = copy_edge - $setup_fall_at
    set setup_fall_time = "$&moment"
  else
    set setup_fall_fail = $setup_fall
  end
  if (hr_due lt half) & (hr_later lt half)
    set hold_rise_pass = $hold_rise
    let moment = $hold_rise_at - copy_edge
    set hold_rise_time = "$&moment"
  else
    set hold_rise_fail = $hold_rise
  end
  if (hf_due gt half) & (hf_later gt half)
    set hold_fall_pass = $hold_fall
    let moment = $hold_fall_at - copy_edge
    set hold_fall_time = "$&moment"
  else
    set hold_fall_fail = $hold_fall
  end
  let next = $step + 1
  set step = "$&next"
end

* Margins
let setup_margin = min($setup_slack_rise - $setup_rise_time, $setup_slack_fall - $setup_fall_time)
let hold_margin = min($hold_slack_rise - $hold_rise_time, $hold_slack_fall - $hold_fall_time)
let setup_margin_ns = setup_margin*1e9
let hold_margin_ns = hold_margin*1e9
let sint_after_open_ps = $after_open*1e12
let sint_before_close_ns = $before_close*1e9
let setup_rise_ns = $setup_rise_time*1e9
let setup_fall_ns = $setup_fall_time*1e9
let hold_rise_ns = $hold_rise_time*1e9
let hold_fall_ns = $hold_fall_time*1e9
let capture_edge_ns = $capture_edge*1e9
let lead_ns = lead*1e9
let arrival_early_ns = $arrival_early*1e9
let arrival_late_ns = $arrival_late*1e9
let window_late_ns = lead_ns + capture_edge_ns - max(setup_rise_ns, setup_fall_ns)
let window_early_ns = lead_ns + capture_edge_ns - period*1e9 + max(hold_rise_ns, hold_fall_ns)
let flo_mhz = flo/1e6
echo "setup_margin_ns = $&setup_margin_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "sint_after_open_ps = $&sint_after_open_ps"
echo "sint_before_close_ns = $&sint_before_close_ns"
echo "setup_rise_ns = $&setup_rise_ns"
echo "setup_fall_ns = $&setup_fall_ns"
echo "hold_rise_ns = $&hold_rise_ns"
echo "hold_fall_ns = $&hold_fall_ns"
echo "capture_edge_ns = $&capture_edge_ns"
echo "arrival_early_ns = $&arrival_early_ns"
echo "arrival_late_ns = $&arrival_late_ns"
echo "window_late_ns = $&window_late_ns"
echo "window_early_ns = $&window_early_ns"
echo "flo_mhz = $&flo_mhz"
let line_edge_ps = $line_edge*1e12
echo "line_edge_ps = $&line_edge_ps"
echo "lead_ns = $&lead_ns"
.endc
.end

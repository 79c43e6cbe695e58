LO driver block: lo/lob non-overlap, edges, duty, S_int edge timing and power

.param flo=770e6
.param period={1/flo} tedge=50p tdata=100p
.param tlo=1n tref={tlo+tedge/2}
.param tstop={tref+76*period}
.csparam tstop={tstop}
.csparam period={period}
.csparam tref={tref}
.csparam vsup={vdd}

Vsup vdd 0 {vdd}
Vvcm vcm 0 0.35

* LO through 50 ohm
Vlo lo_src 0 pulse(0 {vdd} {tlo} {tedge} {tedge} {period/2-tedge} {period})
Rlo lo_src lo_in 50

* Integrate lines
* One line per 8-cycle slot, ia0 first in slot 1. Each line moves a fixed delay after the lo_in rising edge that
* starts its slot, spread from 0 to 0.3 ns. tones sees the sequencer's outputs 0.27 to 0.51 ns after clk8 over
* the corners, and clk8 leads lo_in by 0.2 ns.
.param d0=0 d1=0.043n d2=0.086n d3=0.129n d4=0.171n d5=0.214n d6=0.257n d7=0.3n
Via0 ia0 0 pulse(0 {vdd} {tref+8*period+d0-tdata/2} {tdata} {tdata} {8*period-tdata} 1)
Via1 ia1 0 pulse(0 {vdd} {tref+16*period+d1-tdata/2} {tdata} {tdata} {8*period-tdata} 1)
Via2 ia2 0 pulse(0 {vdd} {tref+24*period+d2-tdata/2} {tdata} {tdata} {8*period-tdata} 1)
Via3 ia3 0 pulse(0 {vdd} {tref+32*period+d3-tdata/2} {tdata} {tdata} {8*period-tdata} 1)
Vib0 ib0 0 pulse(0 {vdd} {tref+40*period+d4-tdata/2} {tdata} {tdata} {8*period-tdata} 1)
Vib1 ib1 0 pulse(0 {vdd} {tref+48*period+d5-tdata/2} {tdata} {tdata} {8*period-tdata} 1)
Vib2 ib2 0 pulse(0 {vdd} {tref+56*period+d6-tdata/2} {tdata} {tdata} {8*period-tdata} 1)
Vib3 ib3 0 pulse(0 {vdd} {tref+64*period+d7-tdata/2} {tdata} {tdata} {8*period-tdata} 1)

Xdut lo_in ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 lo lob sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vdd 0 mixer_lo_driver

* Bank switch gates, their routes from the floorplan and the wiring inside the drawn bank
.include $ROOT/spice/mixer_wires.spice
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

.control
save v(lo) v(lob) v(sa0) v(sa1) v(sa2) v(sa3) v(sb0) v(sb1) v(sb2) v(sb3) i(vsup)
tran 2p $&tstop 0 2p

* Supply power over one rotation
let tfrom = tref + 8*period
let tto = tref + 72*period
meas tran isup avg i(vsup) from=$&tfrom to=$&tto
let power_mw = -isup*vsup*1e3

* Gaps, edges and duty, cycle by cycle
* Gaps and duty are taken at 0.8 V (vcm + Vth), where the bank switches turn on and off
let vlow = 0.1*vsup
let vhigh = 0.9*vsup
let gap = 1
let lo_rise = 0
let lo_fall = 0
let lob_rise = 0
let lob_fall = 0
let duty_sum = 0
let lob_duty_sum = 0
let cycles = 0
let k = 4
while k < 72
  let tk = tref + k*period
  let early = tk - period/4
  let late = tk + period/4
  let next = tk + 3*period/4
  meas tran g1 trig v(lo) val=0.8 fall=1 td=$&late targ v(lob) val=0.8 rise=1 td=$&late
  meas tran g2 trig v(lob) val=0.8 fall=1 td=$&next targ v(lo) val=0.8 rise=1 td=$&next
  let gap = min(gap, min(g1, g2))
  meas tran tr trig v(lo) val=$&vlow rise=1 td=$&early targ v(lo) val=$&vhigh rise=1 td=$&early
  meas tran tf trig v(lo) val=$&vhigh fall=1 td=$&late targ v(lo) val=$&vlow fall=1 td=$&late
  meas tran tbr trig v(lob) val=$&vlow rise=1 td=$&late targ v(lob) val=$&vhigh rise=1 td=$&late
  meas tran tbf trig v(lob) val=$&vhigh fall=1 td=$&early targ v(lob) val=$&vlow fall=1 td=$&early
  let lo_rise = max(lo_rise, tr)
  let lo_fall = max(lo_fall, tf)
  let lob_rise = max(lob_rise, tbr)
  let lob_fall = max(lob_fall, tbf)
  meas tran high trig v(lo) val=0.8 rise=1 td=$&early targ v(lo) val=0.8 fall=1 td=$&late
  meas tran bhigh trig v(lob) val=0.8 rise=1 td=$&late targ v(lob) val=0.8 fall=1 td=$&next
  let duty_sum = duty_sum + high/period
  let lob_duty_sum = lob_duty_sum + bhigh/period
  let cycles = cycles + 1
  let k = k + 1
end
let lo_gap_ps = gap*1e12
let lo_rise_ps = lo_rise*1e12
let lo_fall_ps = lo_fall*1e12
let lob_rise_ps = lob_rise*1e12
let lob_fall_ps = lob_fall*1e12
let edge_ps = max(max(lo_rise_ps, lo_fall_ps), max(lob_rise_ps, lob_fall_ps))
let lo_duty_pct = 100*duty_sum/cycles
let lob_duty_pct = 100*lob_duty_sum/cycles

* S_int edges, as a fraction of the LO cycle after the lo_in rising edge
* Line j rises in cycle 8(j+1) and falls in cycle 8(j+2), both taken at 0.8 V. The margin is the distance of
* each edge from the nearer end of the LO-low phase of lo at 0.8 V, negative when the edge falls in LO-high.
* Each search starts half a cycle ahead, because the capture stages come out of the operating point at
* random and may fall once at the start.
let first = 2
let last = -1
let margin = 1
let overlap = 1
let previous = -1
let slot = 1
foreach line sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
  let ton = tref + 8*slot*period
  let toff = ton + 8*period
  let ton_back = ton - period/2
  let toff_back = toff - period/2
  meas tran te_on when v($line)=0.8 rise=1 td=$&ton_back
  meas tran te_off when v($line)=0.8 fall=1 td=$&toff_back
  let first = min(first, min((te_on - ton)/period, (te_off - toff)/period))
  let last = max(last, max((te_on - ton)/period, (te_off - toff)/period))
  foreach edge te_on te_off
    let back = $edge - period
    meas tran lo_off when v(lo)=0.8 fall=1 td=$&back
    meas tran lo_on when v(lo)=0.8 rise=1 td=$&lo_off
    let margin = min(margin, min($edge - lo_off, lo_on - $edge))
  end
  let overlap = min(overlap, te_on - previous)
  let previous = te_off
  let slot = slot + 1
end
let sint_edge_pos = last
let sint_edge_first = first
let sint_margin_ps = margin*1e12
let sint_break_ps = overlap*1e12

echo "lo_gap_ps = $&lo_gap_ps"
echo "lo_rise_ps = $&lo_rise_ps"
echo "lo_fall_ps = $&lo_fall_ps"
echo "lob_rise_ps = $&lob_rise_ps"
echo "lob_fall_ps = $&lob_fall_ps"
echo "edge_ps = $&edge_ps"
echo "lo_duty_pct = $&lo_duty_pct"
echo "lob_duty_pct = $&lob_duty_pct"
echo "sint_edge_pos = $&sint_edge_pos"
echo "sint_edge_first = $&sint_edge_first"
echo "sint_margin_ps = $&sint_margin_ps"
echo "sint_break_ps = $&sint_break_ps"
echo "power_mw = $&power_mw"
.endc
.end

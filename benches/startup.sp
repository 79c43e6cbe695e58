Start-up of the transconductor and the vcm reference from a supply ramp

* Supply ramp, started from 0 V with uic so that no operating point seeds the bias
Vdd vdd 0 pwl(0 0 1u {vdd})

* Transconductor, 50 ohm source across the bench termination
Vsrc src 0 0
Rsrc src in 50
Rterm in 0 50
Xgm in tap vdd 0 mixer_gm
.include $ROOT/spice/mixer_wires.spice
Ctap tap 0 {wire_tap}

* S_lo and S_lob both into vcm, as if the LO stood still
XSLO tap vdd vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB tap vdd vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* vcm reference with the bank held in reset: every Cr on vcm, Cb through the dump switches
Xvcm vcm vdd 0 mixer_vcm
Croute vcm 0 {wire_vcm}
.subckt reset_group vcm out rst vss
XSRST0 cr0 rst vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST1 cr1 rst vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST2 cr2 rst vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST3 cr3 rst vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMP0 cr0 rst out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMP1 cr1 rst out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMP2 cr2 rst out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMP3 cr3 rst out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Ccr0 cr0 vss 2p
Ccr1 cr1 vss 2p
Ccr2 cr2 vss 2p
Ccr3 cr3 vss 2p
.ends reset_group
Xgroup_a vcm out vdd 0 reset_group
Xgroup_b vcm out vdd 0 reset_group
Cb out 0 8p
Cload out 0 100f

.control
tran 1n 6u 0 5n uic
set tranplot = $curplot

* Final values from the DC solution at full supply, not from the end of the transient, so
* that a node still moving at the end cannot count as settled
let supply = v(vdd)[length(time) - 1]
set supply = "$&supply"
alter @Vdd[pwl] = [ 0 $supply 1 $supply ]
op
let final_gate = v(xgm.gate)
let final_drain = v(xgm.drain)
let final_trip = v(xgm.trip)
let final_bias_n = v(xgm.bias_n)
let final_vcm = v(vcm)
set dcplot = $curplot
setplot $tranplot

* Last moment each node is outside 1% of its final value, from the end of the ramp.
* A node still outside at the end never settled and gets 1e6 ns.
let ramp_end = 1u
let late = time ge ramp_end
let last_index = length(time) - 1
let settle_ns = 0
let v_gate = v(xgm.gate)
let v_drain = v(xgm.drain)
let v_trip = v(xgm.trip)
let v_bias_n = v(xgm.bias_n)
let v_vcm = v(vcm)
foreach node gate drain trip bias_n vcm
  let outside = abs(v_$node - {$dcplot}.final_$node) gt 0.01 * abs({$dcplot}.final_$node)
  let node_ns = (vecmax(outside * late * time) - ramp_end) * 1e9
  if node_ns lt 0
    let node_ns = 0
  end
  if outside[last_index] gt 0
    let node_ns = 1e6
  end
  echo "settle_{$node}_ns = $&node_ns"
  if node_ns gt settle_ns
    let settle_ns = node_ns
  end
end
echo "settle_ns = $&settle_ns"
.endc
.end

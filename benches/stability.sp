Loop gain of the transconductor, its bias and the vcm follower

* A deck can't put a break source inside a cell, so we split most loops at one node and measure
* the two halves on two copies, each driven through 1 F. That keeps the DC loop closed and every
* load real, and T = -(forward gain) x (feedback factor). A Tian double injection on an edited copy
* of each cell agreed within 0.5 deg for the transconductor and read 2 deg lower than this split for
* the vcm follower. The current reference has two loops through one gate, which no split of two
* nodes separates, so measure/stability_bench.py runs this deck with that gate on a port of its own.

Vdd vdd 0 {vdd}
Vdrive drive 0 dc 0 ac 1

* Transconductor loop, split at the input gates
Vvcm vcm_ideal 0 0.35

Vsrc_fb src_fb 0 0
.include $ROOT/spice/mixer_wires.spice
Rsrc_fb src_fb in_fb 50
Rterm_fb in_fb 0 50
Xgm_fb in_fb tap_fb vdd 0 mixer_gm
Ctap_fb tap_fb 0 {wire_tap}
XSLO_fb tap_fb vdd vcm_ideal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB_fb tap_fb 0 vcm_ideal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
Cdrive_fb xgm_fb.drain drive 1

Vsrc_fw src_fw 0 0
Rsrc_fw src_fw in_fw 50
Rterm_fw in_fw 0 50
Xgm_fw in_fw tap_fw vdd 0 mixer_gm
Ctap_fw tap_fw 0 {wire_tap}
XSLO_fw tap_fw vdd vcm_ideal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB_fw tap_fw 0 vcm_ideal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
Cdrive_fw xgm_fw.gate drive 1

* Bias loop of the transconductor, split at trip: trip sets bias_n through the XMNBIASC/XMNBIASI
* stack, and bias_n moves trip back through the replica cascode XMNREPC
Vsrc_bfb src_bfb 0 0
Rsrc_bfb src_bfb in_bfb 50
Rterm_bfb in_bfb 0 50
Xgm_bfb in_bfb tap_bfb vdd 0 mixer_gm
Ctap_bfb tap_bfb 0 {wire_tap}
XSLO_bfb tap_bfb vdd vcm_ideal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB_bfb tap_bfb 0 vcm_ideal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
Cdrive_bfb xgm_bfb.bias_n drive 1

Vsrc_bfw src_bfw 0 0
Rsrc_bfw src_bfw in_bfw 50
Rterm_bfw in_bfw 0 50
Xgm_bfw in_bfw tap_bfw vdd 0 mixer_gm
Ctap_bfw tap_bfw 0 {wire_tap}
XSLO_bfw tap_bfw vdd vcm_ideal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB_bfw tap_bfw 0 vcm_ideal 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
Cdrive_bfw xgm_bfw.trip drive 1

* Reference loop, broken at the gate of XMNREFF, which both of its loops pass: the negative one
* through XMNREFS and the positive one through the XMPREF/XMPREFM mirror. The bench hands in a copy
* of the transconductor with that gate on the port ref_gate, and Middlebrook's voltage and current
* injections there, on two copies, give the loop gain with the loading of both sides.
.subckt reference_loop ref_g ref_gate vdd
Rsrc rf_in 0 50
Rterm rf_in 0 50
Xgm rf_in tap vdd 0 ref_g ref_gate mixer_gm_reference_break

* Loaded as in the analog core: S_lo closed, Cr a0 on, the vcm reference, the routes, the IF stage
Xbank tap vdd 0 vcm vdd 0 0 0 0 0 0 0 0 0 0 0 out 0 mixer_bank
Xvcm vcm vdd 0 mixer_vcm
Xwires tap vdd 0 vcm vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out 0 mixer_wires
Cout out 0 100f
.ends reference_loop

Xref_v ref_g_v gate_v vdd reference_loop
Vinj_v gate_v ref_g_v dc 0 ac 1

Xref_i ref_g_i gate_i vdd reference_loop
Vsense_i ref_g_i gate_i dc 0
Iinj_i 0 gate_i dc 0 ac 1

* Bank load on vcm: one group of four Cr through its reset switches, and the route
.subckt reset_load vcm rst vss
XSRST0 vcm rst cr0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST1 vcm rst cr1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST2 vcm rst cr2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST3 vcm rst cr3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Ccr0 cr0 vss 2p
Ccr1 cr1 vss 2p
Ccr2 cr2 vss 2p
Ccr3 cr3 vss 2p
Croute vcm vss {wire_vcm}
.ends reset_load

* vcm follower loop, split at shunt, which drives XMSH and, through XCC, the pull-up XMUP.
* The reset switches are closed.
Xvcm_fb vcm_fb vdd 0 mixer_vcm
Xload_fb vcm_fb vdd 0 reset_load
Cdrive_vfb vcm_fb drive 1

Xvcm_fw vcm_fw vdd 0 mixer_vcm
Xload_fw vcm_fw vdd 0 reset_load
Cdrive_vfw xvcm_fw.shunt drive 1

* The same with the reset switches open, the lightest load
Xvcm_ifb vcm_ifb vdd 0 mixer_vcm
Xload_ifb vcm_ifb 0 0 reset_load
Cdrive_vifb vcm_ifb drive 1

Xvcm_ifw vcm_ifw vdd 0 mixer_vcm
Xload_ifw vcm_ifw 0 0 reset_load
Cdrive_vifw xvcm_ifw.shunt drive 1

.control
ac dec 40 100 1e10

let loop_gm = -(v(xgm_fw.drain) / v(xgm_fw.gate)) * (v(xgm_fb.gate) / v(xgm_fb.drain))
let loop_vcm = -(v(vcm_fw) / v(xvcm_fw.shunt)) * (v(xvcm_fb.shunt) / v(vcm_fb))
let loop_vcm_idle = -(v(vcm_ifw) / v(xvcm_ifw.shunt)) * (v(xvcm_ifb.shunt) / v(vcm_ifb))
let loop_bias = -(v(xgm_bfw.bias_n) / v(xgm_bfw.trip)) * (v(xgm_bfb.trip) / v(xgm_bfb.bias_n))

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2), with Ti the ratio of the injected current's two shares
let ref_tv = -v(ref_g_v) / v(gate_v)
let ref_into_g = -i(Vsense_i)
let ref_ti = ref_into_g / (1 - ref_into_g)
let loop_ref = (ref_tv * ref_ti - 1) / (ref_tv + ref_ti + 2)

* Margin at every unity crossing, worst kept
* A loop that never reaches unity gain, or that starts with the wrong sign, has lost its bias
* or its gain. It is given no margin, so the row fails rather than passing on an empty search.
let worst = 1000
foreach name gm vcm vcm_idle ref
  let magnitude = abs(loop_$name)
  let phase = 180 + cph(loop_$name) * 180 / pi
  let count = length(magnitude)
  let margin = 1000
  let ugf = 0
  if abs(phase[0] - 180) gt 30
    let margin = 0
  end
  let index = 1
  while index lt count
    let above_before = magnitude[index - 1] ge 1
    let above_after = magnitude[index] ge 1
    if above_before ne above_after
      let step = (magnitude[index - 1] - 1) / (magnitude[index - 1] - magnitude[index])
      let crossing_phase = phase[index - 1] + step * (phase[index] - phase[index - 1])
      if crossing_phase lt margin
        let margin = crossing_phase
        let ugf = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ^ step / 1e6
      end
    end
    let index = index + 1
  end
  if margin eq 1000
    let margin = 0
  end
  let dc_gain = magnitude[0]
  echo "pm_{$name}_deg = $&margin"
  echo "ugf_{$name}_mhz = $&ugf"
  echo "dc_loop_gain_$name = $&dc_gain"
  if margin lt worst
    let worst = margin
  end
end

* Bias loops
* Their feedback is weak and may be of either sign, so they may never reach 0 dB. A loop that
* stays below unity gain at every frequency cannot encircle -1, so with no crossing it is judged
* by its gain margin instead: at least 6 dB counts as 180 deg, less as 0. A crossing is judged by
* its phase distance from -1, and positive feedback of unity or more at DC latches, so it gets 0.
foreach name bias
  let magnitude = abs(loop_$name)
  let phase = cph(loop_$name) * 180 / pi
  let count = length(magnitude)
  let margin = 1000
  let ugf = 0
  let index = 1
  while index lt count
    let above_before = magnitude[index - 1] ge 1
    let above_after = magnitude[index] ge 1
    if above_before ne above_after
      let step = (magnitude[index - 1] - 1) / (magnitude[index - 1] - magnitude[index])
      let crossing_phase = phase[index - 1] + step * (phase[index] - phase[index - 1])
      let crossing_phase = crossing_phase - 360 * floor((crossing_phase + 180) / 360)
      if 180 - abs(crossing_phase) lt margin
        let margin = 180 - abs(crossing_phase)
        let ugf = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ^ step / 1e6
      end
    end
    let index = index + 1
  end
  let start_phase = phase[0] - 360 * floor((phase[0] + 180) / 360)
  if abs(start_phase) gt 90
    if magnitude[0] ge 1
      let margin = 0
    end
  end
  let gain_margin = -20 * log10(vecmax(magnitude))
  if margin eq 1000
    echo "$name loop: no crossing of 0 dB, judged by its gain margin"
    let margin = 0
    if gain_margin ge 6
      let margin = 180
    end
  end
  let dc_gain = magnitude[0]
  echo "pm_{$name}_deg = $&margin"
  echo "ugf_{$name}_mhz = $&ugf"
  echo "dc_loop_gain_$name = $&dc_gain"
  echo "gain_margin_{$name}_db = $&gain_margin"
  if margin lt worst
    let worst = margin
  end
end
echo "phase_margin_deg = $&worst"
.endc
.end

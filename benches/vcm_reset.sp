Reset of one group of four Cr onto the bank common-mode reference, from below and from above vcm

.param flo=770e6 step=0.25
.param tedge=50p tslot={8/flo} topen=2n trst=3n
.param tend={trst+tslot-tedge/2}
.csparam tidle={trst-0.1n}
.csparam tend={tend}
.csparam tstop={tend+0.5n}

Vdd vdd 0 {vdd}
.include $ROOT/spice/mixer_wires.spice

* Ideal precharge switches, opened 1 ns before the reset
.model precharge sw(vt=0.5 vh=0 ron=1 roff=1e15)
Vopen open 0 pwl(0 {vdd} {topen} {vdd} {topen+tedge} 0)

* One group of four Cr as in the bank, four MIM units each, on their reset switches
.subckt reset_group vcm rst pre open vss
S0 pre cr0 open vss precharge
S1 pre cr1 open vss precharge
S2 pre cr2 open vss precharge
S3 pre cr3 open vss precharge
XSRST0 cr0 rst vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST1 cr1 rst vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST2 cr2 rst vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRST3 cr3 rst vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC0_0 cr0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC0_1 cr0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC0_2 cr0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC0_3 cr0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_0 cr1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_1 cr1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_2 cr1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_3 cr1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_0 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_1 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_2 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2_3 cr2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC3_0 cr3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC3_1 cr3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC3_2 cr3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC3_3 cr3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends reset_group

* Reference, route and group
* The precharge level follows vcm through an ideal buffer, so every Cr starts exactly step away
* from vcm as it stands when the precharge opens, at every corner.
.subckt reset_case vcm open vdd vss params: shift=0
Xvcm vcm vdd vss mixer_vcm
* The routes of vcm and of rst_a load the reference and the reset line as in the mixer. They are
* taken from the mixer's own wire loads by port position, so the bench follows whatever values the
* floorplan puts there, and every other route is grounded.
Xwires vss vss vss vcm vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss rst vss vss vss mixer_wires
Efollow follow vss vcm vss 1
Vshift pre follow {shift}

* Reset line through 50 ohm, high for one slot
Vrst rst_src vss pulse(0 {vdd} {trst-tedge/2} {tedge} {tedge} {tslot-tedge} 1)
Rrst rst_src rst 50

Xgroup vcm rst pre open vss reset_group
.ends reset_case

Xlow vcm_low open vdd 0 reset_case shift={-step}
Xhigh vcm_high open vdd 0 reset_case shift={step}

.control
save v(vcm_low) v(vcm_high) i(vdd) v(xlow.xgroup.cr0) v(xlow.xgroup.cr1) v(xlow.xgroup.cr2) v(xlow.xgroup.cr3) v(xhigh.xgroup.cr0) v(xhigh.xgroup.cr1) v(xhigh.xgroup.cr2) v(xhigh.xgroup.cr3)
tran 5p $&tstop 0 10p

* Idle supply current of one reference, before the reset
meas tran idd_both find i(vdd) at=$&tidle
let vcm_idd_ua = -idd_both / 2 * 1e6
echo "vcm_idd_ua = $&vcm_idd_ua"

* Worst Cr against the idle level at the end of the slot, each side
let residual_mv = 0
foreach side low high
  meas tran idle_{$side} find v(vcm_{$side}) at=$&tidle
  meas tran top_{$side} max v(vcm_{$side}) from=$&tidle to=$&tend
  meas tran bottom_{$side} min v(vcm_{$side}) from=$&tidle to=$&tend
  let worst = 0
  foreach cap cr0 cr1 cr2 cr3
    meas tran cr_end find v(x{$side}.xgroup.{$cap}) at=$&tend
    let distance = abs(cr_end - idle_{$side}) * 1000
    if distance gt worst
      let worst = distance
    end
  end
  let swing_mv = 1000 * (top_{$side} - bottom_{$side})
  echo "residual_{$side}_mv = $&worst"
  echo "vcm_swing_{$side}_mv = $&swing_mv"
  if worst gt residual_mv
    let residual_mv = worst
  end
end
let vcm_idle_v = idle_low
echo "vcm_idle_v = $&vcm_idle_v"
echo "residual_mv = $&residual_mv"
.endc
.end

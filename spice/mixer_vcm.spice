* Bank common-mode reference: divider, replica level shift, flipped voltage follower, class-AB pull-up
.subckt mixer_vcm vcm vdd vss

* Divider, about 0.35 V at 1.8 V
* 60 uA through the top leg keeps vref stiff against the 15 uA the replica adds
* Ten units over two, drawn in one row, so the ratio is exactly 1/6 whatever the sheet and head
* resistance. The unit keeps the old Thevenin resistance, and 1/6 is 0.4% above the old ratio.
XRTOP0 vdd top1 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP1 top1 top2 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP2 top2 top3 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP3 top3 top4 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP4 top4 top5 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP5 top5 top6 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP6 top6 top7 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP7 top7 top8 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP8 top8 top9 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRTOP9 top9 vref vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRBOT0 vref bot1 vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XRBOT1 bot1 vss vss sky130_fd_pr__res_high_po w=1.41 l=8.79
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Replica level shift
* Same current density and source voltage as MF, so its Vgs cancels and vcm follows vref
* The kit draws this resistor only 0.35, 0.69, 1.41, 2.85 or 5.73 um wide, so RREP and RX take
* 0.69 and 1.41 at the resistance that they had 1 um wide
XRREP vdd gate vss sky130_fd_pr__res_high_po w=0.69 l=110.04
XMREP gate gate vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGATE gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Flipped voltage follower
* RX sets the loop gain near gm x RX = 16; a pmos source here would raise it and cost the phase margin
XRX vdd shunt vss sky130_fd_pr__res_high_po w=1.41 l=34.29
* 10x the replica, about 130 uA, all that vcm can source without XMUP
XMF shunt gate vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* Sinks the parked and reset currents, Vds of only vcm so kept short and wide
XMSH vcm shunt vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* Class-AB pull-up
* A drop of vcm swings shunt down by about 0.35 V, and XCC carries that swing onto the gate of
* XMUP, which then sources the reset charge. At DC, pgate sits on the diode XMPB through XRB,
* and XRB x XCC is about 200 ns, long against a reset slot.
* Same Vgs as MF at 1/20 of its width, so the idle current tracks MF over the corners
XMNB pbias gate vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:4 mirror, XMUP idles at 10 to 36 uA. At L = 0.15 the 0.8 V of Vds between the diode and
* XMUP turned the 1:4 into 9 to 28 over the corners
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRB pbias pgate vss sky130_fd_pr__res_high_po w=0.35 l=110
* 1.8 pF against about 0.2 pF of XMUP gate. Bottom plate on pgate, where its parasitic only
* trims the coupling and does not load shunt
XCC shunt pgate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 0.64 mA peak at ss_cold for one group. Sized so that two groups reset together still settle
* within 1 mV, and no wider, since its gate loads shunt through XCC
XMUP vcm pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* Decoupling, 18 x 1.8 pF
* Drawn at the bank's vcm entry, next to the reset switches, so that the first of the reset
* charge comes from here and the route to the follower carries only the recovery current.
XCDEC0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDEC17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends mixer_vcm

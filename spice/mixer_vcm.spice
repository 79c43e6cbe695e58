* Bank common-mode reference: divider, replica level shift, flipped voltage follower
.subckt mixer_vcm vcm vdd vss

* Divider, about 0.35 V at 1.8 V
* 60 uA through the top leg keeps vref stiff against the 15 uA the replica adds
XRTOP vdd vref vss sky130_fd_pr__res_high_po w=1 l=70
XRBOT vref vss vss sky130_fd_pr__res_high_po w=1 l=13
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Replica level shift
* Same current density and source voltage as MF, so its Vgs cancels and vcm follows vref
XRREP vdd gate vss sky130_fd_pr__res_high_po w=1 l=160
XMREP gate gate vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGATE gate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Flipped voltage follower
* RX sets the loop gain near gm x RX = 16; a pmos source here would raise it and cost the phase margin
XRX vdd shunt vss sky130_fd_pr__res_high_po w=1 l=24
* 10x the replica, about 150 uA: the most the node can source
XMF shunt gate vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* Sinks the parked and reset currents, Vds of only vcm so kept short and wide
XMSH vcm shunt vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* Decoupling, 18 x 1.8 pF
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

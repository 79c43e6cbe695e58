* Cascoded inverter transconductor, self-biased through Rf, cascode gates from a replica stack
.subckt mixer_gm in out vdd vss

* Junction areas and perimeters are written in um2 and um without a suffix, because the kit's
* models run at scale=1u and only W and L are rescaled on the way in. Perimeters include the
* gate edge (permod=1).

* Input pair
* about 3.5 mS a side at 1.4 mA; L=0.15 for fT
XMNIN mid_n gate vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=5 ad=1.914 as=1.914 pd=14.94 ps=14.94
* 7x the nfet width puts the trip point near 1.0 V at tt
XMPIN mid_p gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* Cascodes
* wide for 0.18 V of Vdsat; L=0.25 for gm/gds near 20
XMNCAS drain bias_n mid_n vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.25 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
* The pfet cascode is a standard-Vt device with its gate on vss. At L=0.25 it has three times the
* gm/gds of the low-Vt pfet, and its Vsg sets mid_p about 0.55 V below vdd at every corner.
XMPCAS drain vss mid_p vdd sky130_fd_pr__pfet_01v8 w=144 l=0.25 nf=36 ad=20.88 as=22.04 pd=154.44 ps=163.02

* Replica stack at 1/8
XMNREP mid_nr trip vss vss sky130_fd_pr__nfet_01v8_lvt w=1.375 l=0.15 nf=1 ad=0.399 as=0.399 pd=3.33 ps=3.33
XMPREP mid_pr trip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNREPC trip bias_n mid_nr vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.25 nf=2 ad=0.798 as=1.595 pd=6.08 ps=12.16
XMPREPC trip vss mid_pr vdd sky130_fd_pr__pfet_01v8 w=18 l=0.25 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* nfet cascode bias
* 35 uA at tt, tracking the input pfet's current density
XMPSRC bias_n trip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the density of XMNCAS, for 0.1 V of extra overdrive
XMNBIASC bias_n bias_n nx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* below the input density, so nx follows the input Vdsat
XMNBIASI nx trip vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Start-up
* The replica and the bias_n branch also hold still with trip at vdd and bias_n near 0 V. About
* 0.4 uA into bias_n turns the replica's nfet side on from there, a percent of the normal bias.
XMPSTART bias_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias_n decoupling
* about 2 pF of gate, so the cascode gate stays grounded at RF
XMNDEC vss bias_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Drain level shift
* A small current into the gate flows through Rf and sets the drain below the trip point, which
* leaves the pfet side the headroom it needs (0.16 V at tt, 0.33 V at ff_hot, near zero at ss_cold).
XMPSH gate trip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=7.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Self-bias Rf, 1 Mohm in ten segments
XRF0 drain rf1 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF1 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF2 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF3 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF4 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF5 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF6 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF7 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF8 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=109.5
XRF9 rf9 gate vss sky130_fd_pr__res_high_po w=0.35 l=109.5

* Lead and lag around Rf
* Cf gives the loop a zero near the drain pole, and Cx keeps it from coupling the drain to
* the gate at RF, where that coupling would load ro.
XCF drain lead sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCX lead vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRLAG lead gate vss sky130_fd_pr__res_high_po w=0.35 l=5

* Coupling
* 2 pF against about 0.25 pF of gate keeps the loss under 1 dB
XCIN gate in sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCC out drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends mixer_gm

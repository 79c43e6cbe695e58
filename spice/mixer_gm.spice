* Cascoded inverter transconductor, nfet side self-biased through Rf, pfet side from a reference
.subckt mixer_gm in out vdd vss

* Junction areas and perimeters are written in um2 and um without a suffix, because the kit's
* models run at scale=1u and only W and L are rescaled on the way in. Perimeters include the
* gate edge (permod=1).

* Input pair
* The two gates are coupled to in separately. Rf sets the nfet gate, and the pfet gate is a
* 32:1 mirror of bias_p, so the current follows the reference and not the supply or thresholds.
XMNIN mid_n gate vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=5 ad=3.132 as=3.132 pd=23.34 ps=23.34
XMPIN mid_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* Cascodes
* sized for 0.6 mA, since their drains load the output through Cc
XMNCAS drain bias_n mid_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* The pfet cascode is a standard-Vt device with its gate on vss. At L=0.25 it has three times the
* gm/gds of the low-Vt pfet, and its Vsg sets mid_p about 0.53 V below vdd at tt.
XMPCAS drain vss mid_p vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* Replica stack at 1/8
XMNREP mid_nr trip vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMPREP mid_pr bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNREPC trip bias_n mid_nr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPREPC trip vss mid_pr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* nfet cascode bias
XMPSRC bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long, so that mid_n sits 0.25 V above nx and the input nfet keeps 0.15 V of margin
XMNBIASC bias_n bias_n nx vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* at under half the input density and the input's gate voltage, so nx stays near 0.09 V
XMNBIASI nx trip vss vss sky130_fd_pr__nfet_01v8_lvt w=1.125 l=0.15 nf=1 ad=0.326 as=0.326 pd=2.83 ps=2.83

* bias_n decoupling
* about 2 pF of gate, so the cascode gate stays grounded at RF
XMNDEC vss bias_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=6 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Current reference
* The current is the Vgs of XMNREFS over RREF, about 20 uA at every corner. The supply does not
* enter it, whereas a self-biased inverter drew 0.36 mA at ss_cold and 2.2 mA at ff_hot.
XMPREF ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.8 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPREFM ref_g ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.8 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNREFF ref_p ref_g ref_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNREFS ref_g ref_s vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRREF ref_s vss vss sky130_fd_pr__res_high_po w=1 l=80
* About 1.8 pF on ref_p slows the positive path through XMPREFM, which would otherwise outrun
* the follower near 250 MHz and ring. It also holds the mirror off while vdd ramps.
XMPREFC vdd ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* ref_g compensation
* About 0.45 pF of gate makes ref_g the follower loop's one dominant pole, well below the pole of
* ref_s, which carries the gates of XMNREFS and XMNBIASP. Without it the two poles sit close
* together and the loop crosses 0 dB near 340 MHz with 33 deg of margin.
XMNREFC vss ref_g vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Start-up
* The reference also holds still with no current. About 0.5 uA into ref_g turns XMNREFF on from
* there, 2.5% of the normal current.
XMPSTART ref_g vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pfet input bias
* A separate branch, so that charging the pfet gate at power-up draws on bias_p and not on the
* reference, which would start without XMPSTART and hide a missing start-up.
XMNBIASP bias_p ref_s vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMPBIAS bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRBIASP bias_p gate_p vss sky130_fd_pr__res_high_po w=0.35 l=109.5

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
* the gate at RF. Cf hangs on rf1, behind the first 100 kohm, so the drain does not see it.
XCF rf1 lead sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCX lead vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRLAG lead gate vss sky130_fd_pr__res_high_po w=0.35 l=5

* Coupling
* 2 pF on each gate, against about 0.02 pF of nfet gate and 0.15 pF of pfet gate
XCIN gate in sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCINP gate_p in sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCC out drain sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends mixer_gm

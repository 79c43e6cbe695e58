* Rotating capacitor bank: S_lo/S_lob commutation, history cap, two groups of four Cr, buffer cap
.subckt mixer_bank tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 dump_a dump_b rst_a rst_b out vss

* LO commutation
* 20 um: Ron about 35 ohm at vcm, small against the 16 pF it feeds; 4 fingers of 5 um
XSLO tap lo hist vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB tap lob vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* Integrate switches
* 16 um: Ron_int x Ch Cr / (Ch + Cr) under 0.15 ns at tt with hist at vcm + 0.25 V
* Cr takes the two inner diffusions and hist the three outer ones, which keeps the junction on Cr small
XSINTA0 hist sa0 cra0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=9.74 ps=1.16
XSINTA1 hist sa1 cra1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=9.74 ps=1.16
XSINTA2 hist sa2 cra2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=9.74 ps=1.16
XSINTA3 hist sa3 cra3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=9.74 ps=1.16
XSINTB0 hist sb0 crb0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=9.74 ps=1.16
XSINTB1 hist sb1 crb1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=9.74 ps=1.16
XSINTB2 hist sb2 crb2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=9.74 ps=1.16
XSINTB3 hist sb3 crb3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=9.74 ps=1.16

* Dump and reset switches
* 3 um: Ron x Cr near 0.5 ns, a third of the settling budget, with little charge injection
XSDUMPA0 cra0 dump_a out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMPA1 cra1 dump_a out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMPA2 cra2 dump_a out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMPA3 cra3 dump_a out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRSTA0 cra0 rst_a vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRSTA1 cra1 rst_a vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRSTA2 cra2 rst_a vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRSTA3 cra3 rst_a vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMPB0 crb0 dump_b out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMPB1 crb1 dump_b out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMPB2 crb2 dump_b out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSDUMPB3 crb3 dump_b out vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRSTB0 crb0 rst_b vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRSTB1 crb1 rst_b vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRSTB2 crb2 rst_b vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSRSTB3 crb3 rst_b vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* History reset
* rst_a and rst_b are high together only while the sequencer is held in reset, so this series
* pair returns hist to vcm before the first window and stays open through the rotation. Without
* it hist starts wherever power-up left it and drifts back through the leakage for a hundred cycles.
XSHRSTA hist rst_a hrst vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSHRSTB hrst rst_b vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Capacitors, 0.5 pF MIM units, top plate on the switch side
* Ch = 7 Cr, a = 0.875
XCH0 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH1 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH2 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH3 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH4 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH5 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH6 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH7 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH8 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH9 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH10 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH11 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH12 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH13 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH14 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH15 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH16 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH17 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH18 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH19 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH20 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH21 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH22 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH23 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH24 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH25 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH26 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCH27 hist vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Cr = 2 pF each
XCRA0_0 cra0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA0_1 cra0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA0_2 cra0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA0_3 cra0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA1_0 cra1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA1_1 cra1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA1_2 cra1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA1_3 cra1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA2_0 cra2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA2_1 cra2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA2_2 cra2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA2_3 cra2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA3_0 cra3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA3_1 cra3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA3_2 cra3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRA3_3 cra3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB0_0 crb0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB0_1 crb0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB0_2 crb0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB0_3 crb0 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB1_0 crb1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB1_1 crb1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB1_2 crb1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB1_3 crb1 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB2_0 crb2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB2_1 crb2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB2_2 crb2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB2_3 crb2 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB3_0 crb3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB3_1 crb3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB3_2 crb3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCRB3_3 crb3 vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Cb = 4 Cr, b = 0.5
XCB0 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB1 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB2 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB3 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB4 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB5 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB6 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB7 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB8 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB9 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB10 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB11 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB12 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB13 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB14 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCB15 out vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends mixer_bank

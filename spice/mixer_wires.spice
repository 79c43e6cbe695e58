* Estimated wire loads of the top-level routes, until the blocks are drawn
.subckt mixer_wires tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3
+ dump_a dump_b rst_a rst_b out vss

* Transconductor to bank, about 150 um of met3
Ctap tap vss 25f

* LO lines along the bank
Clo lo vss 20f
Clob lob vss 20f

* Latch outputs to the S_int gates
Csa0 sa0 vss 15f
Csa1 sa1 vss 15f
Csa2 sa2 vss 15f
Csa3 sa3 vss 15f
Csb0 sb0 vss 15f
Csb1 sb1 vss 15f
Csb2 sb2 vss 15f
Csb3 sb3 vss 15f

* Sequencer to LO driver
Cia0 ia0 vss 10f
Cia1 ia1 vss 10f
Cia2 ia2 vss 10f
Cia3 ia3 vss 10f
Cib0 ib0 vss 10f
Cib1 ib1 vss 10f
Cib2 ib2 vss 10f
Cib3 ib3 vss 10f

* Sequencer to the dump and reset gates, each along four switches
Cdump_a dump_a vss 20f
Cdump_b dump_b vss 20f
Crst_a rst_a vss 20f
Crst_b rst_b vss 20f

* Reference and output routes
Cvcm vcm vss 30f
Cout out vss 15f
.ends mixer_wires

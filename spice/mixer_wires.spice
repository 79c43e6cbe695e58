* Estimated wire loads of the routes between the blocks. The bank's own wiring comes from its extraction.
.subckt mixer_wires tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3
+ dump_a dump_b rst_a rst_b out vss

* Transconductor to bank, about 150 um of met3
Ctap tap vss 25f

* LO driver to the bank's edge
Clo lo vss 10f
Clob lob vss 10f

* Latch outputs to the bank's edge
Csa0 sa0 vss 5f
Csa1 sa1 vss 5f
Csa2 sa2 vss 5f
Csa3 sa3 vss 5f
Csb0 sb0 vss 5f
Csb1 sb1 vss 5f
Csb2 sb2 vss 5f
Csb3 sb3 vss 5f

* Sequencer to LO driver
Cia0 ia0 vss 10f
Cia1 ia1 vss 10f
Cia2 ia2 vss 10f
Cia3 ia3 vss 10f
Cib0 ib0 vss 10f
Cib1 ib1 vss 10f
Cib2 ib2 vss 10f
Cib3 ib3 vss 10f

* Sequencer to the bank's edge
Cdump_a dump_a vss 10f
Cdump_b dump_b vss 10f
Crst_a rst_a vss 10f
Crst_b rst_b vss 10f

* Reference and output routes
Cvcm vcm vss 30f
Cout out vss 15f
.ends mixer_wires

* I-path charge-domain sampling mixer, top level
.subckt mixer rf_in lo_in clk8 rst_n out vdd vss

Xcore rf_in lo_in ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 dump_a dump_b rst_a rst_b out vdd vss mixer_core

Xseq clk8 rst_n ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 dump_a dump_b rst_a rst_b vdd vss mixer_sequencer
.ends mixer

* Analog core, everything but the sequencer
.subckt mixer_core rf_in lo_in ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 dump_a dump_b rst_a rst_b out vdd vss

Xgm rf_in tap vdd vss mixer_gm

Xlo lo_in ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3 lo lob sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vdd vss mixer_lo_driver

Xbank tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 dump_a dump_b rst_a rst_b out vss mixer_bank

Xvcm vcm vdd vss mixer_vcm

* Drop a block's part of this once the block is drawn and extracted
Xwires tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3
+ dump_a dump_b rst_a rst_b out vss mixer_wires
.ends mixer_core

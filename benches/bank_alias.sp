Bank alias rejection: the bank alone with clean clocks, wanted tone then the tone at LO + fs/8 + LO/256

.param flo=770e6
.param ftone={flo*(1+1/256)}
.param period={1/flo} tedge=10p tgap=30p tlo=1n
.param tslot={8*period} tcycle={64*period}

* Integrate lines change in the middle of LO-low; slot 0 starts after 24 LO cycles
.param tfirst={tlo+24.75*period} trun={tfirst-0.5*tslot}
.param tstop={tfirst+17*32*period+2*period}
.csparam tstop={tstop}
.csparam flo={flo}

* LO, non-overlapping by tgap less one edge
Vlo lo 0 pulse(0 {vdd} {tlo} {tedge} {tedge} {period/2-tedge-tgap} {period})
Vlob lob 0 pulse(0 {vdd} {tlo+period/2} {tedge} {tedge} {period/2-tedge-tgap} {period})

* Rotation
Vsa0 sa0 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tslot-tedge} {tcycle})
Vsa1 sa1 0 pulse(0 {vdd} {tfirst+tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vsa2 sa2 0 pulse(0 {vdd} {tfirst+2*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vsa3 sa3 0 pulse(0 {vdd} {tfirst+3*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vsb0 sb0 0 pulse(0 {vdd} {tfirst+4*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vsb1 sb1 0 pulse(0 {vdd} {tfirst+5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vsb2 sb2 0 pulse(0 {vdd} {tfirst+6*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vsb3 sb3 0 pulse(0 {vdd} {tfirst+7*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})

* Dump and reset: closed from the start until trun, then one slot each per rotation
Vdump_b dump_b dump_b_held pulse(0 {vdd} {tfirst+0.5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vrst_b rst_b rst_b_held pulse(0 {vdd} {tfirst+2.5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vdump_a dump_a dump_a_held pulse(0 {vdd} {tfirst+4.5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vrst_a rst_a rst_a_held pulse(0 {vdd} {tfirst+6.5*tslot} {tedge} {tedge} {tslot-tedge} {tcycle})
Vhold_db dump_b_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_rb rst_b_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_da dump_a_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)
Vhold_ra rst_a_held 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)

* Norton source: 100 uA of tone in parallel with the transconductor's 15 kohm
Vtone emf 0 sin(0 1 {ftone})
Gtone vcm tap emf 0 100u
Rout tap vcm 15k

* Common mode and IF stage input (100 fF)
Vvcm vcm_src 0 0.35
Rvcm vcm_src vcm 10
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

Xdut tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 dump_a dump_b rst_a rst_b out 0 mixer_bank

.control
set wr_singlescale
set wr_vecnames

* Wanted tone
save v(out) v(sa0) v(sb0)
tran 20p $&tstop 0 20p
let ia0 = v(sa0)
let ib0 = v(sb0)
let flo_hz = 0 * time + flo
wrdata bank_wanted.txt out ia0 ib0 flo_hz

* Alias tone
alterparam ftone={flo*(1+1/8+1/256)}
reset
save v(out) v(sa0) v(sb0)
tran 20p $&tstop 0 20p
let ia0 = v(sa0)
let ib0 = v(sb0)
let flo_hz = 0 * time + flo
wrdata bank_alias.txt out ia0 ib0 flo_hz
.endc
.end

Mixer alias rejection: wanted tone, then the tone at LO + fs/8 + LO/256

.param flo=770e6
.param pa=-30 fa={flo*(1+1/256)}
.param pb=-300 fb={flo*(1+1/8+1/256)}
.include $ROOT/benches/core_fixture.inc

.control
set wr_singlescale
set wr_vecnames

* Wanted tone
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata alias_wanted.txt out emf ia0 ib0 flo_hz

* Alias tone alone
alterparam pa=-300
alterparam pb=-30
reset
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata alias_tone.txt out emf ia0 ib0 flo_hz
.endc
.end

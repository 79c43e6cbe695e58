Mixer two-tone linearity: tones on bins 2 and 3, third-order product on bin 1

.param flo=770e6
.param pa=-50 fa={flo*(1+1/256)}
.param pb=-50 fb={flo*(1+2/256)}
.include $ROOT/benches/core_fixture.inc

.control
set wr_singlescale
set wr_vecnames

* Small tones on bins 1 and 2, for the gains of both
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 20p
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata linearity_small.txt out emf ia0 ib0 flo_hz

* Two large tones on bins 2 and 3
alterparam pa=-20
alterparam fa={flo*(1+2/256)}
alterparam pb=-20
alterparam fb={flo*(1+3/256)}
reset
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 20p
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata linearity_large.txt out emf ia0 ib0 flo_hz
.endc
.end

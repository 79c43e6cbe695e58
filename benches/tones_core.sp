Mixer tones, analog core: small-signal, large wanted tone and wanted tone under a blocker

* flo comes from the bench script
.param pa=-45 fa={flo*(1+1/256)}
.param pb=-300 fb={flo*(1+1/8+1/128)}
.include $ROOT/benches/core_fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Wanted tone, small signal
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata tones_core_small.txt out emf ia0 ib0 flo_hz

* Wanted tone, large
alterparam pa=-22
reset
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata tones_large.txt out emf ia0 ib0 flo_hz

* Wanted tone under the blocker
alterparam pa=-45
alterparam pb=-30
reset
save v(out) v(emf) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata tones_blocked.txt out emf ia0 ib0 flo_hz
.endc
.end

Mixer two-tone linearity: tones 3 and 5 units of LO/512 above the LO, at two levels

* The record is 16 reads long, so its bins are LO/512 apart and fold about bin 8. The third-order
* products 2 fa - fb and 2 fb - fa land on bins 1 and 7, and the second-order ones on bins of their
* own: fb - fa on 2, 2 fa and 2 fb against 2 LO on 6, and fa + fb against 2 LO on 8. No placement in
* the 8-read record does this, and tones on its bins 2 and 3 put fb - fa on the product's bin.

* The product at -26 dBm is about 50 dB under the tones at out, and with the default reltol of 1e-3
* the solver's own error is of that size: at ff_hot it read the product 4.1 dB low and fb - fa 9 dB
* high against a 5 ps step. reltol = 1e-4 comes within 0.3 dB of the 5 ps run for twice the run time.
.option reltol=1e-4

.param flo=770e6
.param pa=-50 fa={flo*(1+3/512)}
.param pb=-50 fb={flo*(1+5/512)}
.param pc=-50 fc={flo*(1+1/512)}
.param pd=-50 fd={flo*(1+7/512)}
.include $ROOT/benches/core_fixture.inc

* Small tones on the product bins
* The source holds two tones, so these two join it as their Norton current e/50 into rf_in, and the
* records add them to emf.
Vtonec tone_c 0 sin(0 {2*sqrt(100*pwr(10,(pc-30)/10))} {fc})
Vtoned tone_cd tone_c sin(0 {2*sqrt(100*pwr(10,(pd-30)/10))} {fd})
Gtones 0 rf_in tone_cd 0 {1/50}

.control
set wr_singlescale
set wr_vecnames
alterparam record_reads=16
reset

* Small tones on bins 1, 3, 5 and 7, for the gains of all four
* Only the large runs read a product 50 dB under the tones, so this one runs at the default reltol.
option reltol=1e-3
save v(out) v(emf) v(tone_cd) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
let emf = v(emf) + v(tone_cd)
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata linearity_small.txt out emf ia0 ib0 flo_hz

* Two tones at -20 dBm
* Large tones start a transient of tens of mV that falls by a factor of about 0.55 a read, so these
* runs begin their record 256 LO cycles later than the small one. After that the transconductor's
* bias is still settling, which moves the product at -26 dBm by several percent for microseconds.
alterparam settling_cycles=560
alterparam pa=-20
alterparam pb=-20
alterparam pc=-300
alterparam pd=-300
reset
option reltol=1e-4
save v(out) v(emf) v(tone_cd) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
let emf = v(emf) + v(tone_cd)
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata linearity_high.txt out emf ia0 ib0 flo_hz

* Two tones at -26 dBm
alterparam pa=-26
alterparam pb=-26
reset
save v(out) v(emf) v(tone_cd) v(ia0) v(ib0)
tran 20p $&tstop 0 $&tmax
let emf = v(emf) + v(tone_cd)
let ia0 = v(ia0)
let ib0 = v(ib0)
let flo_hz = 0 * time + flo
wrdata linearity_low.txt out emf ia0 ib0 flo_hz
.endc
.end

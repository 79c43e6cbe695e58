* Supply, RF source, LO and IF load shared by the whole-circuit and core fixtures
* The deck sets flo, the two tones (pa, fa, pb, fb, in dBm and Hz) and includes a fixture.
* A deck that needs a longer record or a longer settling ahead of it raises record_reads (one read
* every 32 LO cycles) or settling_cycles. Each transient takes the step limit tmax, 20 ps at 770 MHz
* and scaled with the LO period, so that a 470 MHz run resolves its LO and RF cycles as finely as a
* 770 MHz run.

* KLU gives the same waveforms as Sparse 1.3 on the extracted core, in about a sixth less time
.option klu

.param period={1/flo} tedge=50p
.param tlo=1.2n trel={24*period+0.35n}
.param settling_cycles=304 record_reads=8
.param tstop={trel+(settling_cycles+32*record_reads)*period}
.csparam tstop={tstop}
.csparam trec={tstop-32*record_reads*period}
.csparam tmax={20p*770e6/flo}
.csparam vsup={vdd}
.csparam flo={flo}

* Supply
Vsup vdd 0 {vdd}

* RF source, 50 ohm across the 50 ohm termination; emf holds the open-circuit tones
.param pha=0
Vtonea tone_a 0 sin(0 {2*sqrt(100*pwr(10,(pa-30)/10))} {fa} 0 0 {pha})
Vtoneb emf tone_a sin(0 {2*sqrt(100*pwr(10,(pb-30)/10))} {fb})
Rsource emf rf_in 50
Rterm rf_in 0 50

* LO through 50 ohm
Vlo lo_src 0 pulse(0 {vdd} {tlo} {tedge} {tedge} {period/2-tedge} {period})
Rlo lo_src lo_in 50

* IF stage input, 100 fF
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.include $ROOT/spice/mixer.spice
.include $ROOT/spice/mixer_wires.spice

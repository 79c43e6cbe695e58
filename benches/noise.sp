Noise figure of the transconductor into the bank at 770 MHz

* ngspice has no periodic noise analysis, so this is an estimate: .noise of the transconductor
* into the bank near the LO, plus the kT/C noise that the Cr and Cb switches sample, by formula.
* Both formulas below agreed within 0.2 dB with a charge-domain Monte Carlo of the ideal chain.

* KLU gives wrong .noise results in this ngspice
.options sparse
.param flo=770e6

* Carries flo into the control section
Vflo lo_frequency 0 {flo}

Vdd vdd 0 {vdd}
Vvcm vcm 0 0.35

* Source and bench termination
* The termination is counted as part of the device. That is conservative, since it adds
* 3 dB on its own.
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Rterm in 0 50

* Transconductor into S_lo, Ch and one Cr
Xgm in tap vdd 0 mixer_gm
Cbottom xgm.drain 0 9.7f
Ctap tap 0 25f
Vmeas tap tap_switch 0
XSLO tap_switch vdd hist 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB tap 0 vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
Ch hist 0 14p
Cr hist 0 2p
* hist needs a DC level; this resistor is kept silent so that it adds nothing to the estimate
Rhold hist vcm 1g noisy=0

.control
op
let t_sim = @rsrc[temp] + 273.15
let flo = v(lo_frequency)
set opplot = $curplot

* Constants go in the const plot, which every later plot can see
setplot const
let flo = {$opplot}.flo
let period = 1 / flo
let fs_out = flo / 32
let cr = 2e-12
let cb = 8e-12
let b = 0.5
let k = 1.380649e-23
let t_ref = 290
let t_sim = {$opplot}.t_sim
let band_low = flo - fs_out / 2
let band_high = flo + fs_out / 2
set flo = "$&flo"
set band_low = "$&band_low"
set band_high = "$&band_high"

* Transconductance from the available input voltage, half the source's, into hist
ac lin 1 $flo $flo
let gm = abs(i(Vmeas) / (0.5 * v(src)))
set acplot = $curplot

* Noise factor near the LO
* Source and transconductor noise are both white near the LO and at its odd harmonics, so
* the sampling folds them alike and their ratio in one band stands for the folded ratio.
* The factor is referred to a 290 K source while the devices stay at the corner temperature.
noise v(hist) Vsrc lin 33 $band_low $band_high 1
setplot noise1
let total = mean(onoise_spectrum^2)
let source = mean(onoise_rsrc^2)
let factor_gm = 1 + (total / source - 1) * t_sim / t_ref

* Source noise at out, spot density at the wanted IF (LO/256)
* G = 8 gm T / (pi Cr) x 0.37 against the available voltage, 0.37 being the ideal filter
* loss at LO/256. Both sidebands and every odd LO harmonic of the 50% window fold in,
* sum over odd n of 2/n^2 = pi^2/4 times the fundamental's single sideband. No leakage
* loss is taken, which makes the kT/C share read low by up to its 1.7 dB.
let gm_ms = {$acplot}.gm * 1000
let gain = 8 * gm_ms / 1000 * period / (pi * cr) * 0.3715
let source_out = gain^2 * k * t_ref * 50 * pi^2 / 4

* kT/C noise at out, spot density at the wanted IF
* Each dump adds kT (1 - b) / Cb from sharing 4 Cr with Cb, and passes (1 - b) of the mean
* of the four Cr, each reaching the dump with at most kT/Cr (its reset and the S_int
* opening). Cb keeps b of the last sample, so both go through 1 / (1 - b z^-1), here at
* z = exp(j pi/4), and spread over the output Nyquist band fs/64.
let per_dump = k * t_sim * ((1 - b) / cb + (1 - b)^2 / (4 * cr))
let memory = 1 / (1 + b^2 - 2 * b * cos(pi / 4))
let ktc_out = per_dump * memory / (fs_out / 2)

let ktc_share = ktc_out / source_out
let nf_db = 10 * log10(factor_gm + ktc_share)
let f_gm_db = 10 * log10(factor_gm)
let ktc_share_db = 10 * log10(ktc_share)
let gain_db = 20 * log10(gain)
echo "gm_ms = $&gm_ms"
echo "gain_db = $&gain_db"
echo "f_gm_db = $&f_gm_db"
echo "ktc_share_db = $&ktc_share_db"
echo "nf_db = $&nf_db"
.endc
.end

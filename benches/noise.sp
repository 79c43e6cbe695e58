Noise factor of the transconductor into the bank near the LO

* ngspice has no periodic noise analysis, so the bench's noise figure is an estimate. This deck gives
* the transconductor's share from .noise; measure/noise_bench.py adds the sampled kT/C of Cr and Cb,
* referred to the gain of a transient of the analog core.

* KLU gives wrong .noise results in this ngspice
.options sparse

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
.include $ROOT/spice/mixer_wires.spice
Ctap tap 0 {wire_tap}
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
let fs_out = flo / 32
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

let f_gm_db = 10 * log10(factor_gm)
let gm_ms = {$acplot}.gm * 1000
echo "gm_ms = $&gm_ms"
echo "factor_gm = $&factor_gm"
echo "f_gm_db = $&f_gm_db"
echo "t_sim = $&t_sim"
.endc
.end

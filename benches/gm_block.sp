mixer_gm block bench: gm, ro and C_tap into the commutating switches
* W, L and junction sizes are in um without a suffix, since the kit's models run at scale=1u.

* Supply and 50 ohm source across a 50 ohm termination
Vdd vdd 0 {vdd}
Vsrc src 0 0 ac 1
Rsrc src in 50
Rterm in 0 50

* Transconductor, with an ammeter on its output
Xdut in gmout vdd 0 mixer_gm
Vmeas gmout tap 0

* S_lo on and S_lob off, both to the vcm stand-in
Vlo lo 0 {vdd}
Vlob lob 0 0
Vvcm vcm 0 0.35 ac 0
XSLO tap lo vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB tap lob vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* Both switches off on a probe node, for their share of C_tap
Vprobe probe 0 0.35 ac 0
Vquiet quiet 0 0.35
XPLO probe lob quiet 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XPLOB probe lob quiet 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* Routes that the switches swap as well: the route from the transconductor (the floorplan's wire load)
* and 10 fF of tap wiring inside the drawn bank (its extraction, coupling included)
.include $ROOT/spice/mixer_wires.spice
Croute probe 0 {10e-15+wire_tap}

.control
op
let idd_ma = -1000 * i(Vdd)
echo "idd_ma = $&idd_ma"
foreach node gate drain trip bias_n nx mid_n mid_p
  let vnode = v(xdut.$node)
  echo "v_$node = $&vnode"
end

* Band edges and centre: 470, 620 and 770 MHz
ac lin 3 470e6 770e6
let gm_band = abs(i(Vmeas) / v(xdut.gate)) * 1000
let gm_ms = vecmin(gm_band)
let gm_470_ms = gm_band[0]
let gm_770_ms = gm_band[2]
let gate_loss_db = 20 * log10(vecmin(abs(v(xdut.gate) / v(in))))
echo "gm_ms = $&gm_ms"
echo "gm_470_ms = $&gm_470_ms"
echo "gm_770_ms = $&gm_770_ms"
echo "gate_loss_db = $&gate_loss_db"

* Output admittance, driven from the vcm side through S_lo
alter @Vsrc[acmag] = 0
alter @Vvcm[acmag] = 1
ac lin 3 470e6 770e6
set outplot = $curplot
let yout = -i(Vmeas) / v(tap)
let ro_band = 1 / real(yout) / 1000
let cout_band = imag(yout) / (2 * pi * frequency) * 1e15
let ro_kohm = vecmin(ro_band)
let ro_470_kohm = ro_band[0]
let ro_770_kohm = ro_band[2]
let cout_ff = vecmax(cout_band)
echo "ro_kohm = $&ro_kohm"
echo "ro_470_kohm = $&ro_470_kohm"
echo "ro_770_kohm = $&ro_770_kohm"
echo "cout_ff = $&cout_ff"

* Switch junctions and overlaps
alter @Vvcm[acmag] = 0
alter @Vprobe[acmag] = 1
ac lin 3 470e6 770e6
let csw_band = -imag(i(Vprobe)) / (2 * pi * frequency) * 1e15
let ctap_band = {$outplot}.cout_band + csw_band
let cleak_band = ctap_band + 1e15 / (4 * frequency * {$outplot}.ro_band * 1000)
let csw_ff = vecmax(csw_band)
let ctap_ff = vecmax(ctap_band)
let cleak_470_ff = cleak_band[0]
let cleak_770_ff = cleak_band[2]
echo "csw_ff = $&csw_ff"
echo "ctap_ff = $&ctap_ff"
echo "cleak_470_ff = $&cleak_470_ff"
echo "cleak_770_ff = $&cleak_770_ff"
.endc
.end

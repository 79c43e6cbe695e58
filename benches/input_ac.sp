Mixer rf_in input impedance and S11 from 470 to 770 MHz
* W, L and junction sizes are in um without a suffix, since the kit's models run at scale=1u.

* Supply and 50 ohm source across the 50 ohm bench termination, with an ammeter into rf_in
Vdd vdd 0 {vdd}
Vsrc src 0 0 ac 1
Rsrc src in 50
Rterm in 0 50
Vmeas in rf_in 0

Xdut rf_in tap vdd 0 mixer_gm

* Output load while S_lo conducts
* The input sees the output only through the input devices' Cgd and the Rf network, and S_lo
* conducts for half of every cycle into hist, so the load is S_lo on into Ch and one Cr, with S_lob
* off. The bank's other switches are open then and add nothing at tap. Ch and Cr are plain
* capacitors because at the LO their 16 pF is a short next to Ron. Rhold gives hist a DC level.
Vlo lo 0 {vdd}
Vlob lob 0 0
Vvcm vcm 0 0.35
XSLO tap lo hist 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XSLOB tap lob vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
Ch hist 0 14p
Cr hist 0 2p
Rhold hist vcm 1g

* Routes on tap: the floorplan's route to the bank and 10 fF inside the drawn bank
.include $ROOT/spice/mixer_wires.spice
Croute tap 0 {10e-15+wire_tap}

.control
op
let idd_ma = -1000 * i(Vdd)
echo "idd_ma = $&idd_ma"

* Band edges and centre: 470, 620 and 770 MHz
ac lin 3 470e6 770e6
let yin = i(Vmeas) / v(rf_in)
let rp = 1 / real(yin)
let cp = imag(yin) / (2 * pi * frequency)
let zin = 1 / yin
let zterm = 1 / (yin + 1 / 50)
let s11_bare = 20 * log10(abs((zin - 50) / (zin + 50)))
let s11_term = 20 * log10(abs((zterm - 50) / (zterm + 50)))
let rp_470_ohm = rp[0]
let cp_470_ff = cp[0] * 1e15
let s11_bare_470_db = s11_bare[0]
let s11_470_db = s11_term[0]
let rp_620_ohm = rp[1]
let cp_620_ff = cp[1] * 1e15
let s11_bare_620_db = s11_bare[1]
let s11_620_db = s11_term[1]
let rp_770_ohm = rp[2]
let cp_770_ff = cp[2] * 1e15
let s11_bare_770_db = s11_bare[2]
let s11_770_db = s11_term[2]
echo "rp_470_ohm = $&rp_470_ohm"
echo "cp_470_ff = $&cp_470_ff"
echo "s11_bare_470_db = $&s11_bare_470_db"
echo "s11_470_db = $&s11_470_db"
echo "rp_620_ohm = $&rp_620_ohm"
echo "cp_620_ff = $&cp_620_ff"
echo "s11_bare_620_db = $&s11_bare_620_db"
echo "s11_620_db = $&s11_620_db"
echo "rp_770_ohm = $&rp_770_ohm"
echo "cp_770_ff = $&cp_770_ff"
echo "s11_bare_770_db = $&s11_bare_770_db"
echo "s11_770_db = $&s11_770_db"
let s11_db = vecmax(s11_term)
let s11_bare_db = vecmax(s11_bare)
echo "s11_db = $&s11_db"
echo "s11_bare_db = $&s11_bare_db"
.endc
.end

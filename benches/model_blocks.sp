Block figures of the real-number model: transconductor, bank and vcm admittances
* The model bench prepends the corner's models and cells, sets flo, and reads the admittances
* printed here (real and imaginary parts, in siemens), and the reference's impedances (in ohm).

.csparam flo={flo}
.csparam fif={flo/256}
.csparam vsup={vdd}

Vdd vdd 0 {vdd}

* Transconductor from a 50 ohm source across 50 ohm, output held at vcm
Vsrc src 0 0 ac 1
Rsrc src in 50
Rterm in 0 50
Xgm in gmout vdd 0 mixer_gm
Vmeas gmout gmtap 0
Vgmtap gmtap 0 0.35 ac 0

* Bank with its wire loads and the IF stage on out; every control is a DC level
Vtap tap 0 0.35 ac 0
Vvcm vcm 0 0.35 ac 0
Vout out 0 0.35 ac 0
Vlo lo 0 0
Vlob lob 0 0
Vsa0 sa0 0 0
Vsa1 sa1 0 0
Vsa2 sa2 0 0
Vsa3 sa3 0 0
Vsb0 sb0 0 0
Vsb1 sb1 0 0
Vsb2 sb2 0 0
Vsb3 sb3 0 0
Vdump_a dump_a 0 0
Vdump_b dump_b 0 0
Vrst_a rst_a 0 {vdd}
Vrst_b rst_b 0 {vdd}
Xbank tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 dump_a dump_b rst_a rst_b out 0 mixer_bank
Xwires tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 ia0 ia1 ia2 ia3 ib0 ib1 ib2 ib3
+ dump_a dump_b rst_a rst_b out 0 mixer_wires
Xload out 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.include $ROOT/spice/mixer_wires.spice
Via0 ia0 0 0
Via1 ia1 0 0
Via2 ia2 0 0
Via3 ia3 0 0
Vib0 ib0 0 0
Vib1 ib1 0 0
Vib2 ib2 0 0
Vib3 ib3 0 0

* Bank reference on its own, with its route, probed by a current
Xvcm vcmref vdd 0 mixer_vcm
Cvcmroute vcmref 0 {wire_vcm}
Iprobe 0 vcmref dc 0 ac 0

.control
set num_threads=1
let fcap = 1e6
let fron = 200e6

* Transconductor: output current per volt of emf, then its output admittance
ac lin 1 $&flo $&flo
let y_re = real(i(Vmeas))
let y_im = imag(i(Vmeas))
echo "gm_emf_re = $&y_re"
echo "gm_emf_im = $&y_im"
alter @Vsrc[acmag] = 0
alter @Vgmtap[acmag] = 1
ac lin 1 $&flo $&flo
let y_re = -real(i(Vmeas))
let y_im = -imag(i(Vmeas))
echo "y_gm_re = $&y_re"
echo "y_gm_im = $&y_im"
alter @Vgmtap[acmag] = 0

* Bank reference: impedance at k x LO/256, from the IF to the LO
alter @Iprobe[acmag] = 1
foreach k 1 4 8 16 32 64 128 256
  let fz = $k * fif
  ac lin 1 $&fz $&fz
  let z_re = real(v(vcmref))
  let z_im = imag(v(vcmref))
  echo "z_vcm_{$k}_re = $&z_re"
  echo "z_vcm_{$k}_im = $&z_im"
end
alter @Iprobe[acmag] = 0

* Bank, every switch open and the Cr held on vcm by their resets
alter @Vtap[acmag] = 1
ac lin 1 $&fcap $&fcap
let y_re = -real(i(Vtap))
let y_im = -imag(i(Vtap))
echo "y_tap_open_cap_re = $&y_re"
echo "y_tap_open_cap_im = $&y_im"
ac lin 1 $&flo $&flo
let y_re = -real(i(Vtap))
let y_im = -imag(i(Vtap))
echo "y_tap_open_lo_re = $&y_re"
echo "y_tap_open_lo_im = $&y_im"
alter @Vtap[acmag] = 0
alter @Vout[acmag] = 1
ac lin 1 $&fcap $&fcap
let y_re = -real(i(Vout))
let y_im = -imag(i(Vout))
echo "y_out_open_cap_re = $&y_re"
echo "y_out_open_cap_im = $&y_im"
ac lin 1 $&fron $&fron
let y_re = -real(i(Vout))
let y_im = -imag(i(Vout))
echo "y_out_open_ron_re = $&y_re"
echo "y_out_open_ron_im = $&y_im"
alter @Vout[acmag] = 0
alter @Vvcm[acmag] = 1
ac lin 1 $&fron $&fron
let y_re = -real(i(Vvcm))
let y_im = -imag(i(Vvcm))
echo "y_vcm_reset_ron_re = $&y_re"
echo "y_vcm_reset_ron_im = $&y_im"

* Bank A released from reset: the same port without its four reset switches
alter Vrst_a dc = 0
ac lin 1 $&fron $&fron
let y_re = -real(i(Vvcm))
let y_im = -imag(i(Vvcm))
echo "y_vcm_open_ron_re = $&y_re"
echo "y_vcm_open_ron_im = $&y_im"
alter @Vvcm[acmag] = 0

* Bank A dumping onto out
alter Vdump_a dc = $&vsup
alter @Vout[acmag] = 1
ac lin 1 $&fcap $&fcap
let y_re = -real(i(Vout))
let y_im = -imag(i(Vout))
echo "y_out_dump_cap_re = $&y_re"
echo "y_out_dump_cap_im = $&y_im"
ac lin 1 $&fron $&fron
let y_re = -real(i(Vout))
let y_im = -imag(i(Vout))
echo "y_out_dump_ron_re = $&y_re"
echo "y_out_dump_ron_im = $&y_im"
alter @Vout[acmag] = 0
alter Vdump_a dc = 0

* S_lo closed: hist on tap
alter Vlo dc = $&vsup
alter @Vtap[acmag] = 1
ac lin 1 $&fcap $&fcap
let y_re = -real(i(Vtap))
let y_im = -imag(i(Vtap))
echo "y_tap_hist_cap_re = $&y_re"
echo "y_tap_hist_cap_im = $&y_im"

* and a0 integrating
alter Vsa0 dc = $&vsup
ac lin 1 $&fcap $&fcap
let y_re = -real(i(Vtap))
let y_im = -imag(i(Vtap))
echo "y_tap_int_cap_re = $&y_re"
echo "y_tap_int_cap_im = $&y_im"
.endc
.end

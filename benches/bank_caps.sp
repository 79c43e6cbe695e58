Bank capacitances: the whole capacitance of each Cr node and its coupling to hist and out
* Every switch is off, every port and inner node is held at vcm by its own source, and one Cr at a
* time carries 1 V of AC. Its source current gives the node's whole capacitance (units, wiring and
* junctions), and the currents in the hist and out sources give its couplings to them.

.csparam fcap=10e6

* Ports
Vtap tap 0 0.35
Vvcm vcm 0 0.35
Vout out 0 0.35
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
Vrst_a rst_a 0 0
Vrst_b rst_b 0 0
Xdut tap lo lob vcm sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 dump_a dump_b rst_a rst_b out 0 mixer_bank

* Inner nodes
Vhist xdut.hist 0 0.35
Vhrst xdut.hrst 0 0.35
Vcra0 xdut.cra0 0 0.35
Vcra1 xdut.cra1 0 0.35
Vcra2 xdut.cra2 0 0.35
Vcra3 xdut.cra3 0 0.35
Vcrb0 xdut.crb0 0 0.35
Vcrb1 xdut.crb1 0 0.35
Vcrb2 xdut.crb2 0 0.35
Vcrb3 xdut.crb3 0 0.35

.control
let total = vector(8)
let to_hist = vector(8)
let to_out = vector(8)
let k = 0
foreach cr cra0 cra1 cra2 cra3 crb0 crb1 crb2 crb3
  alter v$cr acmag = 1
  ac lin 1 $&fcap $&fcap
  let scale = 1e15 / (2 * pi * real(frequency))
  let self = imag(-i(v$cr)) * scale
  let total[k] = self
  let coupling = imag(i(vhist)) * scale
  let to_hist[k] = coupling
  let coupling = imag(i(vout)) * scale
  let to_out[k] = coupling
  echo "{$cr}_ff = $&self"
  alter v$cr acmag = 0
  let k = k + 1
end

* Spread of the eight totals, and the extremes of the couplings
* A Cr whose run gave nothing leaves the figures out, so the row fails
if vecmin(total) > 0
let cr_mean_ff = mean(total)
let cr_spread_pct = (vecmax(total) - vecmin(total)) / cr_mean_ff * 100
let cr_hist_max_ff = vecmax(to_hist)
let cr_hist_min_ff = vecmin(to_hist)
let cr_out_max_ff = vecmax(to_out)
let cr_out_min_ff = vecmin(to_out)
echo "cr_mean_ff = $&cr_mean_ff"
echo "cr_spread_pct = $&cr_spread_pct"
echo "cr_hist_max_ff = $&cr_hist_max_ff"
echo "cr_hist_min_ff = $&cr_hist_min_ff"
echo "cr_out_max_ff = $&cr_out_max_ff"
echo "cr_out_min_ff = $&cr_out_min_ff"
end
.endc
.end

Mixer tones, whole circuit: small-signal gain, supply power and the LO and S_int edges

* flo comes from the bench script
.param pa=-45 fa={flo*(1+1/256)}
.param pb=-300 fb={flo*(1+1/8+1/128)}
.include $ROOT/benches/mixer_fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(out) v(emf) v(xdut.ia0) v(xdut.ib0) v(xdut.xcore.lo) v(xdut.xcore.lob) v(xdut.xcore.sa0) v(xdut.xcore.sa1) v(xdut.xcore.sa2) v(xdut.xcore.sa3) v(xdut.xcore.sb0) v(xdut.xcore.sb1) v(xdut.xcore.sb2) v(xdut.xcore.sb3) i(vsup) v(xdut.xcore.vcm) v(lo_src) i(vlo) v(clk_src) i(vclk)
tran 20p $&tstop 0 $&tmax
meas tran isup avg i(vsup) from=$&trec to=$&tstop
let power_mw = -isup*vsup*1e3
echo "power_mw = $&power_mw"
let ia0 = v(xdut.ia0)
let ib0 = v(xdut.ib0)
let lo = v(xdut.xcore.lo)
let lob = v(xdut.xcore.lob)
let sa0 = v(xdut.xcore.sa0)
let sa1 = v(xdut.xcore.sa1)
let sa2 = v(xdut.xcore.sa2)
let sa3 = v(xdut.xcore.sa3)
let sb0 = v(xdut.xcore.sb0)
let sb1 = v(xdut.xcore.sb1)
let sb2 = v(xdut.xcore.sb2)
let sb3 = v(xdut.xcore.sb3)
let vcm = v(xdut.xcore.vcm)
let lo_source = v(lo_src)
let lo_current = i(vlo)
let clk_source = v(clk_src)
let clk_current = i(vclk)
let flo_hz = 0 * time + flo
wrdata tones_small.txt out emf ia0 ib0 lo lob sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 vcm lo_source lo_current clk_source clk_current flo_hz
.endc
.end

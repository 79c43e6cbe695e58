Bank common-mode reference, DC level and output impedance

.param flo=770e6
Vdd vdd 0 {vdd}
Xvcm vcm vdd 0 mixer_vcm
* AC probe current into vcm
Iprobe 0 vcm dc 0 ac 1

.control
op
let vcm_v = v(vcm)
let idd_ua = -i(vdd)*1e6
let power_mw = -i(vdd)*{vdd}*1e3
echo "vcm_v = $&vcm_v"
echo "idd_ua = $&idd_ua"
echo "vcm_power_mw = $&power_mw"
ac dec 20 1e5 1e10
let zmag = abs(v(vcm))
meas ac z1m_ohm find zmag at=1e6
meas ac z10m_ohm find zmag at=10e6
meas ac zmax_ohm max zmag from=1e6 to=10e6
.endc
.end

* replica branch resistance and replica capbank at code 48, as the calibration sees them
.csparam supply={vdd}

VDD vdd 0 {vdd}

* fixed branch with its always-on switch at VREF
VBR brr 0 0.4
XRR 0 brr brr 0 0 0 0 0 0 vdd 0 rarray scale=1

* capbank in its replica use at code 48: common plate at VSS, switch side driven
VVG vg 0 dc 0.2 ac 1
VLO lo 0 0
VHI hi 0 {vdd}
XRC 0 vg lo lo lo lo hi hi lo 0 capbank

.control
* R with the switch side at 0 V, where the operating point converges by Newton. At 0.2 V it
* falls back on ngspice's transient operating point, which read R 2.5 % low at tt.
alter vvg dc = 0
op
let r_kohm = 0.4/abs(i(vbr))/1000
print r_kohm
set r = "$&r_kohm"
alter vvg dc = 0.2
ac lin 1 1Meg 1Meg
let c_pf = -imag(i(vvg))/(2*pi*1e6)*1e12
let rc_ns = $r*c_pf
print c_pf rc_ns
.endc
.end

* ealoop: error-amplifier loop through the mirror's drive and the replica branch
.csparam supply={vdd}

* supply, reference, bias current
VDD vdd 0 {vdd}
VREF vref 0 0.4
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd ibea ibcmp ibmir vdd 0 bias

* amplifier, break at its output, mirror
XEA branch vref ga ibea vdd 0 afc_ea
VINJ ga gate dc 0 ac 0
IINJ 0 gate dc 0 ac 0
XMIR gate branch sense rep chg chgb ibmir vdd 0 afc_mirror

* replica branch, every select pin low
XRR 0 branch branch 0 0 0 0 0 0 vdd 0 rarray scale=1   ; idle branches across the branch node, as in the replica
CPARBR branch 0 30f

* sense branch, as in the calibration block
XRS 0 sense sense 0 0 0 0 0 0 vdd 0 rarray scale=1
XCSN sense 0 cap_cmim w=51.5u l=51.5u
CPARSN sense 0 30f

* comparator idle, its INN on the sense branch
VLAT lat 0 0
XCMP rep sense lat cmp ibcmp vdd 0 afc_cmp
CCMP cmp 0 5f

* copy into the dump, replica held empty at code 127 as after reset
VCHG chg 0 0
VCHGB chgb 0 {vdd}
XRC 0 rep rb rb rb rb rb rb rb 0 capbank
VRB rb 0 {vdd}
XMRST rep vdd 0 0 sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u
CPARREP rep 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(branch) v(vref) v(ga) v(gate) i(vinj)

op
let branch_err_mv = (v(branch) - 0.4)*1000
print branch_err_mv

* voltage injection, GA drives and GATE is the load side
alter vinj ac = 1
ac dec 20 1 1G
let tv = -v(ga)/v(gate)
let vout = v(ga)
let vin = v(branch) - v(vref)
set vplot = $curplot
alter vinj ac = 0

* current injection into GATE
alter iinj ac = 1
ac dec 20 1 1G
let iy = i(vinj)
let ti = -iy/(iy + 1)
let tv = {$vplot}.tv
let vout = {$vplot}.vout
let vin = {$vplot}.vin
wrdata ealoop.txt tv ti vout vin
.endc
.end

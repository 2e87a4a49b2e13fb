* mirror ratio: copy current into the replica node held at mid-ramp against the branch current
.csparam supply={vdd}

VDD vdd 0 {vdd}
VREF vref 0 0.4
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd ibea vdd ibmir vdd 0 bias

XEA branch vref gate ibea vdd 0 afc_ea
XMIR gate branch rep chg chgb ibmir vdd 0 afc_mirror
VIB branch brr 0
XRR 0 brr brr 0 0 0 0 0 0 vdd 0 rarray scale=1   ; idle branches across the branch node, as in the replica

* charge steered to the replica, which is held at 0.2 V
VCHG chg 0 {vdd}
VCHGB chgb 0 0
VREP rep 0 0.2

.control
op
let ratio_err_pct = 100*(abs(i(vrep))/abs(i(vib)) - 1)
let branch_err_mv = (v(branch) - 0.4)*1000
print ratio_err_pct branch_err_mv
.endc
.end

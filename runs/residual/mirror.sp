* mirror ratio: charge copy into the replica node held at mid-ramp against the sense copy,
* which the comparator compares with
.csparam supply={vdd}

VDD vdd 0 {vdd}
VREF vref 0 0.4
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd ibea vdd ibmir vdd 0 bias

XEA branch vref gate ibea vdd 0 afc_ea
XMIR gate branch sense rep chg chgb ibmir vdd 0 afc_mirror
XRR 0 branch branch 0 0 0 0 0 0 vdd 0 rarray scale=1   ; idle branches across the branch node, as in the replica
VIS sense srr 0
XRS 0 srr srr 0 0 0 0 0 0 vdd 0 rarray scale=1

* charge steered to the replica, which is held at 0.2 V
VCHG chg 0 {vdd}
VCHGB chgb 0 0
VREP rep 0 0.2

.control
op
let ratio_err_pct = 100*(abs(i(vrep))/abs(i(vis)) - 1)
let branch_err_mv = (v(branch) - 0.4)*1000
print ratio_err_pct branch_err_mv

* the same at the ramp's two Gauss points, with the steering node
dc vrep 0.0845 0.3155 0.231
let ratio = 100*(abs(i(vrep))/abs(i(vis)) - 1)
let ratio_low_pct = ratio[0]
let ratio_high_pct = ratio[1]
let steer_low_v = v(xmir.x)[0]
let steer_high_v = v(xmir.x)[1]
print ratio_low_pct ratio_high_pct steer_low_v steer_high_v
.endc
.end

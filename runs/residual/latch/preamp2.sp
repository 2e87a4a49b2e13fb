* preamplifier and second stage at rest: PN - PP and QN - QP at equal inputs over their gain

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd vdd ib6 vdd vdd 0 bias

* comparator, latch idle
VP inp 0 0.4
VN inn 0 0.4
VL lat 0 0
XCMP inp inn lat cmp ib6 vdd 0 afc_cmp

.control
dc vp 0.4 0.401 0.001
let d = v(xcmp.pn) - v(xcmp.pp)
let gain1 = (d[0] - d[1])/0.001
let pre_mv = d[0]/gain1*1000
let q = v(xcmp.qn) - v(xcmp.qp)
let gain2 = (q[0] - q[1])/0.001
let two_mv = q[0]/gain2*1000
print gain1 pre_mv gain2 two_mv
.endc
.end

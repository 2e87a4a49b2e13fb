* SR latch state at the operating point and 100 ns later, latch idle

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd vdd ib6 vdd vdd 0 bias

* comparator with REP 6 mV below SENSE
VP inp 0 0.394
VN inn 0 0.4
VL lat 0 0
XCMP inp inn lat cmp ib6 vdd 0 afc_cmp
CCMP cmp 0 5f

.options method=gear reltol=1e-4
.control
tran 1n 100n
meas tran op_v find v(cmp) at=0
meas tran late_v find v(cmp) at=99n
.endc
.end

* SR latch state after the supply ramps up from zero in 1 us, latch idle

* supply ramp and bias
VDD vdd 0 pwl(0 0 1u {vdd})
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd vdd ib6 vdd vdd 0 bias

* comparator with REP 6 mV below SENSE
VP inp 0 0.394
VN inn 0 0.4
VL lat 0 0
XCMP inp inn lat cmp ib6 vdd 0 afc_cmp
CCMP cmp 0 5f

* from zero on every node
.options method=gear reltol=1e-4
.control
tran 1n 1.5u uic
meas tran ramp_v find v(cmp) at=1.49u
.endc
.end

* comparator offset: replica input ramped past the branch level, one decision a clock
.csparam supply={vdd}
.param tclk=71.05n

VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd vdd ib6 vdd vdd 0 bias

* branch at 0.40 V, replica from 20 mV below to 20 mV above in 200 steps of 0.2 mV
VBR branch 0 0.4
VREP rep 0 pwl(0 0.38 {200*tclk} 0.42)

* one latch pulse a period, as the search logic gives it
VLATS lats 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
XDLAT lat lats vdd 0 sg13g2_buf_1
XCMP rep branch lat cmp ib6 vdd 0 afc_cmp
CCMP cmp 0 5f

.options method=gear reltol=1e-4
.control
save v(cmp) v(rep)
tran 1n 14.21u
meas tran trip when v(cmp)={supply/2} rise=1
let offset_mv = (0.38 + 0.04*trip/14.21u - 0.4)*1000
print offset_mv
.endc
.end

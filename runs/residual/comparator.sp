* comparator offset: replica input ramped past SENSE, one decision every three clock periods
.csparam supply={vdd}
.param tclk=71.05n tlatch={3*tclk} nlatch=80
.csparam tclk={tclk} tlatch={tlatch} nlatch={nlatch}

VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd vdd ib6 vdd vdd 0 bias

* SENSE as built: a copy of the current that holds an equal branch at 0.40 V, 4 pF MIM
VBR branch 0 0.4
VIB branch branchm 0
XRB 0 branchm branchm 0 0 0 0 0 0 vdd 0 rarray scale=1
FSN 0 sense VIB 1
XRS 0 sense sense 0 0 0 0 0 0 vdd 0 rarray scale=1
XCSN sense 0 cap_cmim w=51.5u l=51.5u
CPARSN sense 0 30f

* replica from 6 mV below to 6 mV above the branch, 0.15 mV a latch
VREP rep 0 pwl(0 0.394 {nlatch*tlatch} 0.406)

* latch high for a whole period, as the search logic gives it, and two periods low, in which
* SENSE recovers from the kick with its 160 ns time constant
VLATS lats 0 pulse(0 {vdd} {2*tclk} 200p 200p {tclk-200p} {tlatch})
XDLAT lat lats vdd 0 sg13g2_buf_1
XCMP rep sense lat cmp ib6 vdd 0 afc_cmp
CCMP cmp 0 5f

.options method=gear reltol=1e-4
.control
save v(cmp) v(rep) v(sense) v(lats)
let stop = nlatch*tlatch
tran 1n $&stop

* output before and after the first latch
let before = 2*tclk - 1n
let after = 3*tclk - 1n
meas tran start_v find v(cmp) at=$&before
meas tran first_v find v(cmp) at=$&after
let start_high = start_v gt supply/2
let first_high = first_v gt supply/2

* first rise after the first latch, the input 1 ns before the latch that made it, and the delay
* from that latch's edge
meas tran trip when v(cmp)={supply/2} rise=1 from=$&after
let edge = floor((trip - 2*tclk)/tlatch)*tlatch + 2*tclk
let sample = edge - 1n
meas tran rep_in find v(rep) at=$&sample
meas tran sense_in find v(sense) at=$&sample
let offset_mv = (rep_in - sense_in)*1000
let delay_ns = (trip - edge)*1e9
print offset_mv delay_ns start_high first_high
.endc
.end

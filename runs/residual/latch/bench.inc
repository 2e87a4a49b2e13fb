* comparator on pairs of trials, a previous one at prev and a test one at x
* The deck sets prev, x0, dx, lperiod and lwidth, and ties inps and inns to INP and INN. The
* test input ramps slowly so that it is exactly x0 + i dx at the test latch of pair i.
.param tclk=71.05n tstep={12*tclk} tpair={2*tstep} tlatch0={tstep+10*tclk}

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd vdd ib6 vdd vdd 0 bias

* latch through the buffer, rising at the start of period 10 of a step
VLATS lats 0 pulse(0 {vdd} {10*tclk} 200p 200p {lwidth} {lperiod})
XDLAT lat lats vdd 0 sg13g2_buf_1

* trial inputs, changed at the start of period 1 of each step
VSEL sel 0 pulse(0 1 {tstep+tclk} 1n 1n {tstep-1n} {tpair})
BINP inps 0 v = 0.4 + v(sel)*(x0 + dx*(time - tlatch0)/tpair) + (1 - v(sel))*prev
VINN inns 0 0.4

* read marks, 0.45 of a period after each test latch
VREAD read 0 pulse(0 1 {tlatch0 + 0.45*tclk} 1n 1n 1n {tpair})

* comparator and its load
XCMP inp inn lat cmp ib6 vdd 0 afc_cmp
CCMP cmp 0 5f

.options method=gear reltol=1e-4

* run, saved under the deck's outfile
.control
set num_threads=1
save v(inps) v(inns) v(inp) v(inn) v(lat) v(cmp) v(read) v(xcmp.pn) v(xcmp.pp)
tran 1n 104.02u
set wr_singlescale
set wr_vecnames
wrdata $outfile v(inps) v(inns) v(inp) v(inn) v(lat) v(cmp) v(read) v(xcmp.pn) v(xcmp.pp)
.endc

* latch once a step for a whole period, previous trial kept (at 10 mV), INN behind the sense branch
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=10m x0=6.0m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.include bench.inc

* INP ideal, INN behind the Thevenin resistance of the sense branch (rth.sp) and its wiring
VP inps inp 0
RSN inns inn 36.15k
CPARSN inn 0 30f

.control
set num_threads=1
save v(inps) v(inns) v(inp) v(inn) v(lat) v(cmp) v(read) v(xcmp.pn) v(xcmp.pp)
tran 1n 104.02u
set wr_singlescale
set wr_vecnames
wrdata sense1.txt v(inps) v(inns) v(inp) v(inn) v(lat) v(cmp) v(read) v(xcmp.pn) v(xcmp.pp)
.endc
.end

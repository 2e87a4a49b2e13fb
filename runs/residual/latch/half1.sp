* latch once a step for half a period, previous trial kept, ideal sources
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=2.43m x0=-0.6m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n/2-200p}
.include bench.inc

* ideal sources
VP inps inp 0
VN inns inn 0

.control
set num_threads=1
save v(inps) v(inns) v(inp) v(inn) v(lat) v(cmp) v(read) v(xcmp.pn) v(xcmp.pp)
tran 1n 104.02u
set wr_singlescale
set wr_vecnames
wrdata half1.txt v(inps) v(inns) v(inp) v(inn) v(lat) v(cmp) v(read) v(xcmp.pn) v(xcmp.pp)
.endc
.end

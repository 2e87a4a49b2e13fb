* latch once a step for half a period, previous trial kept, ideal sources
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=2.43m x0=-0.6m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n/2-200p}
.control
set outfile = half1.txt
.endc
.include bench.inc

* ideal sources
VP inps inp 0
VN inns inn 0

.end

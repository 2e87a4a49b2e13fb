* latch once a step for a whole period, previous trial cleared, ideal sources
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=-1.90m x0=-0.6m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.control
set outfile = step0.txt
.endc
.include bench.inc

* ideal sources
VP inps inp 0
VN inns inn 0

.end

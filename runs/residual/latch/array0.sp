* latch once a step for a whole period, previous trial cleared, INN on a copy of the sense branch
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=-1.90m x0=0.9m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.control
set outfile = array0.txt
.endc
.include bench.inc

.include sense.inc

.end

* latch once a step for a whole period, previous trial kept, INN on a copy of the sense branch
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=2.43m x0=0.9m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.control
set outfile = array1.txt
.endc
.include bench.inc

.include sense.inc

.end

* latch once a step for a whole period, previous trial kept (at 10 mV), INN behind the sense branch
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=10m x0=6.0m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.control
set outfile = sense1.txt
.endc
.include bench.inc

* INP ideal, INN behind the Thevenin resistance of the sense branch (rth.sp) and its wiring
VP inps inp 0
RSN inns inn 36.15k
CPARSN inn 0 30f

.end

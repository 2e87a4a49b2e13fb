* latch once a step for a whole period, previous trial cleared, INN on the sense branch with its 4 pF MIM
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=-1.90m x0=-0.3m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.control
set outfile = array0_csense.txt
.endc
.include bench.inc

.include sense.inc
XCSN inn 0 cap_cmim w=51.5u l=51.5u

.end

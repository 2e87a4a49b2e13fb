* array1.sp with 0.5 pF on PN and PP
.include cells.inc
.include afc_cmp_pncap.sp
.param prev=2.43m x0=-0.6m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.control
set outfile = array1_pncap.txt
.endc
.include bench.inc

.include sense.inc

.end

* array1.sp with 0.5 pF on PN and PP
.include cells.inc
.include afc_cmp_pncap.sp
.param prev=2.43m x0=-0.6m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.include bench.inc

* INP ideal, INN the sense branch as in calibration.sp, fed 0.40 V over its 35.82 kOhm at dc
* (rth.sp)
VP inps inp 0
ISN 0 inn {0.4/35.82k}
XRS 0 inn inn 0 0 0 0 0 0 vdd 0 rarray scale=1
CPARSN inn 0 30f

.control
set num_threads=1
save v(inps) v(inns) v(inp) v(inn) v(lat) v(cmp) v(read) v(xcmp.pn) v(xcmp.pp)
tran 1n 104.02u
set wr_singlescale
set wr_vecnames
wrdata array1_pncap.txt v(inps) v(inns) v(inp) v(inn) v(lat) v(cmp) v(read) v(xcmp.pn) v(xcmp.pp)
.endc
.end

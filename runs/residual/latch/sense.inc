* INP ideal, INN the sense branch as in calibration.sp, fed 0.40 V over its 35.82 kOhm at dc
* (rth.sp)
VP inps inp 0
ISN 0 inn {0.4/35.82k}
XRS 0 inn inn 0 0 0 0 0 0 vdd 0 rarray scale=1
CPARSN inn 0 30f

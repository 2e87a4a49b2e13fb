* replica charge after two different histories: a trial of code k after a trial of 126, and
* after a trial of 1, with the search logic's timing (rtl/afc_sar.sv)
.include ../../benches/circuit.sp
.csparam supply={vdd}

* trial codes: first the step before, then the step under test
.param first=126 second=43 tclk=71.05n t0=2u
.param f0={first - 2*floor(first/2)} f1={floor(first/2) - 2*floor(first/4)}
.param f2={floor(first/4) - 2*floor(first/8)} f3={floor(first/8) - 2*floor(first/16)}
.param f4={floor(first/16) - 2*floor(first/32)} f5={floor(first/32) - 2*floor(first/64)}
.param f6={floor(first/64) - 2*floor(first/128)}
.param s0={second - 2*floor(second/2)} s1={floor(second/2) - 2*floor(second/4)}
.param s2={floor(second/4) - 2*floor(second/8)} s3={floor(second/8) - 2*floor(second/16)}
.param s4={floor(second/16) - 2*floor(second/32)} s5={floor(second/32) - 2*floor(second/64)}
.param s6={floor(second/64) - 2*floor(second/128)}

* supply, reference, bias
VDD vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias

* Two steps of 12 periods from t0, each period from a rising clock edge: reset in period 0,
* charge in 1 to 8, latch in 10. The replica code takes the trial at the falling edge of
* period 0 and every bit closed (the preset) at the falling edge of period 11.
VRST rsts 0 pwl(0 0 0.5u {vdd} {t0+tclk} {vdd} {t0+tclk+200p} 0 {t0+12*tclk} 0 {t0+12*tclk+200p} {vdd}
+ {t0+13*tclk} {vdd} {t0+13*tclk+200p} 0 {t0+24*tclk} 0 {t0+24*tclk+200p} {vdd})
VCHG chgs 0 pwl(0 0 {t0+tclk} 0 {t0+tclk+200p} {vdd} {t0+9*tclk} {vdd} {t0+9*tclk+200p} 0
+ {t0+13*tclk} 0 {t0+13*tclk+200p} {vdd} {t0+21*tclk} {vdd} {t0+21*tclk+200p} 0)
VLAT lats 0 pwl(0 0 {t0+10*tclk} 0 {t0+10*tclk+200p} {vdd} {t0+11*tclk} {vdd} {t0+11*tclk+200p} 0
+ {t0+22*tclk} 0 {t0+22*tclk+200p} {vdd} {t0+23*tclk} {vdd} {t0+23*tclk+200p} 0)
RRST rsts reset 1k
RCHG chgs charge 1k
RLAT lats latch 1k
VR0 r0s 0 pwl(0 0 0.5u {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+200p} {vdd*f0} {t0+11.5*tclk} {vdd*f0}
+ {t0+11.5*tclk+200p} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+200p} {vdd*s0})
VR1 r1s 0 pwl(0 0 0.5u {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+200p} {vdd*f1} {t0+11.5*tclk} {vdd*f1}
+ {t0+11.5*tclk+200p} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+200p} {vdd*s1})
VR2 r2s 0 pwl(0 0 0.5u {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+200p} {vdd*f2} {t0+11.5*tclk} {vdd*f2}
+ {t0+11.5*tclk+200p} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+200p} {vdd*s2})
VR3 r3s 0 pwl(0 0 0.5u {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+200p} {vdd*f3} {t0+11.5*tclk} {vdd*f3}
+ {t0+11.5*tclk+200p} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+200p} {vdd*s3})
VR4 r4s 0 pwl(0 0 0.5u {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+200p} {vdd*f4} {t0+11.5*tclk} {vdd*f4}
+ {t0+11.5*tclk+200p} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+200p} {vdd*s4})
VR5 r5s 0 pwl(0 0 0.5u {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+200p} {vdd*f5} {t0+11.5*tclk} {vdd*f5}
+ {t0+11.5*tclk+200p} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+200p} {vdd*s5})
VR6 r6s 0 pwl(0 0 0.5u {vdd} {t0+0.5*tclk} {vdd} {t0+0.5*tclk+200p} {vdd*f6} {t0+11.5*tclk} {vdd*f6}
+ {t0+11.5*tclk+200p} {vdd} {t0+12.5*tclk} {vdd} {t0+12.5*tclk+200p} {vdd*s6})
RR0 r0s r0 1k
RR1 r1s r1 1k
RR2 r2s r2 1k
RR3 r3s r3 1k
RR4 r4s r4 1k
RR5 r5s r5 1k
RR6 r6s r6 1k

XCAL vref reset charge latch r0 r1 r2 r3 r4 r5 r6 cmp ib5 ib6 ib7 vdd 0 calibration

.options method=gear reltol=1e-4
.control
save v(xcal.rep)
* replica voltage 1 ns before the second latch, which the comparator decides on
let tdecide = 2u + 22*71.05n - 1n
* Each run opens a new plot, so the levels are kept in variables.
foreach k 10 43 97
  alterparam second = $k
  alterparam first = 126
  reset
  tran 1n 3.65u
  meas tran v find v(xcal.rep) at=$&tdecide
  let level = v*1000
  set high = "$&level"
  alterparam first = 1
  reset
  tran 1n 3.65u
  meas tran v find v(xcal.rep) at=$&tdecide
  let level = v*1000
  set low = "$&level"
  * the next code after the same history, for one step of the replica voltage
  let next = $k + 1
  alterparam second = $&next
  reset
  tran 1n 3.65u
  meas tran v find v(xcal.rep) at=$&tdecide
  let after_126_mv_$k = $high
  let after_1_mv_$k = $low
  let step_mv_$k = $low - v*1000
  let path_mv_$k = $high - $low
  let path_of_step_$k = path_mv_$k/step_mv_$k
  print after_126_mv_$k after_1_mv_$k step_mv_$k path_mv_$k path_of_step_$k
end
.endc
.end

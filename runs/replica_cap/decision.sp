* comparator decision on the replica at codes around the tt result, latch as the search logic clocks it
.include ../../benches/circuit.sp

.param code=0 tclk=71.05n
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.param b6={floor(code/64) - 2*floor(code/128)}
.param tcode=2.9u tcharge=3u
.csparam supply={vdd}

VDD vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias

* sequence as the search logic drives it: every bit closed during reset, then the code
VRST rsts 0 pwl(0 0 0.5u {vdd} {tcharge} {vdd} {tcharge+200p} 0)
VCHG chgs 0 pwl(0 0 {tcharge} 0 {tcharge+200p} {vdd} {tcharge+8*tclk} {vdd} {tcharge+8*tclk+200p} 0)
VLAT lats 0 pwl(0 0 {tcharge+9*tclk} 0 {tcharge+9*tclk+200p} {vdd} {tcharge+10*tclk} {vdd} {tcharge+10*tclk+200p} 0)
RRST rsts reset 1k
RCHG chgs charge 1k
RLAT lats latch 1k
VR0 r0s 0 pwl(0 0 0.5u {vdd} {tcode} {vdd} {tcode+200p} {vdd*b0})
VR1 r1s 0 pwl(0 0 0.5u {vdd} {tcode} {vdd} {tcode+200p} {vdd*b1})
VR2 r2s 0 pwl(0 0 0.5u {vdd} {tcode} {vdd} {tcode+200p} {vdd*b2})
VR3 r3s 0 pwl(0 0 0.5u {vdd} {tcode} {vdd} {tcode+200p} {vdd*b3})
VR4 r4s 0 pwl(0 0 0.5u {vdd} {tcode} {vdd} {tcode+200p} {vdd*b4})
VR5 r5s 0 pwl(0 0 0.5u {vdd} {tcode} {vdd} {tcode+200p} {vdd*b5})
VR6 r6s 0 pwl(0 0 0.5u {vdd} {tcode} {vdd} {tcode+200p} {vdd*b6})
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
save v(xcal.rep) v(xcal.branch) v(cmp)
* code set 100 ns before the reset opens, then on the same edge as the search logic sets it
foreach t 2.9u 3u
alterparam tcode = $t
foreach c 46 47 48 49 50 51
  alterparam code = $c
  reset
  tran 1n 3.9u
  let diff = v(xcal.rep) - v(xcal.branch)
  meas tran vdiff find diff at=3.639u
  meas tran decision find v(cmp) at=3.8u
  let vdiff_mv_$c = vdiff*1000
  let decision_$c = decision/supply
  print vdiff_mv_$c decision_$c
end
end
.endc
.end

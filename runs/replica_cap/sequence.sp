* replica charge sequence: calibration block, supply, bias and switch controls
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.param b6={floor(code/64) - 2*floor(code/128)}
.csparam supply={vdd}

VDD vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias

* sequence as the search logic drives it: every bit closed during reset, then the code at
* tcode, the reset open at trst, the charge from tcharge and one latch clock from tlatch
VRST rsts 0 pwl(0 0 0.5u {vdd} {trst} {vdd} {trst+200p} 0)
VCHG chgs 0 pwl(0 0 {tcharge} 0 {tcharge+200p} {vdd} {tcharge+8*tclk} {vdd} {tcharge+8*tclk+200p} 0)
VLAT lats 0 pwl(0 0 {tlatch} 0 {tlatch+200p} {vdd} {tlatch+tclk} {vdd} {tlatch+tclk+200p} 0)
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

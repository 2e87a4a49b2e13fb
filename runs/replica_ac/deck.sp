* replica node capacitance by .ac against the capbank in its filter use, codes 0 to 127
.include ../../benches/circuit.sp

.param code=0
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.param b6={floor(code/64) - 2*floor(code/128)}
.csparam supply={vdd}

VDD vdd 0 {vdd}
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias

* reset open, charge steered to the replica, comparator idle
VRST reset 0 0
VCHG charge 0 {vdd}
VLAT latch 0 0
VR0 r0 0 {vdd*b0}
VR1 r1 0 {vdd*b1}
VR2 r2 0 {vdd*b2}
VR3 r3 0 {vdd*b3}
VR4 r4 0 {vdd*b4}
VR5 r5 0 {vdd*b5}
VR6 r6 0 {vdd*b6}
XCAL vref reset charge latch r0 r1 r2 r3 r4 r5 r6 cmp ib5 ib6 ib7 vdd 0 calibration

* replica node held at mid-ramp, the current into it read at 1 MHz
VREP xcal.rep 0 dc 0.2 ac 1

* capbank in its filter use: plate against a virtual ground at VREF
VTOP top 0 dc 0.4 ac 1
VVG vg vref 0
VB0 g0 0 {vdd*b0}
VB1 g1 0 {vdd*b1}
VB2 g2 0 {vdd*b2}
VB3 g3 0 {vdd*b3}
VB4 g4 0 {vdd*b4}
VB5 g5 0 {vdd*b5}
VB6 g6 0 {vdd*b6}
XCB top vg g0 g1 g2 g3 g4 g5 g6 0 capbank

.control
save vrep#branch vvg#branch
foreach c 0 16 32 48 64 80 96 112 127
  alterparam code = $c
  reset
  ac lin 1 1Meg 1Meg
  let crep = -imag(vrep#branch)/(2*pi*1e6)*1e12
  let cbank = abs(imag(vvg#branch))/(2*pi*1e6)*1e12
  let cextra = crep - cbank
  echo "code $c"
  print crep cbank cextra
end
.endc
.end

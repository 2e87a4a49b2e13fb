* replica capacitance against the capbank at codes 0, 48 and 127
.include ../../benches/circuit.sp

.param code=0 tclk=71.05n tcode=2.9u tcharge=3u
* the reset opens after the code is set, and the comparator is never clocked
.param trst={tcode+50n} tlatch=1
.include sequence.sp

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

* replica branch alone, for its resistance
VRT rt 0 0.4
XRT 0 rt rt 0 0 0 0 0 0 vdd 0 rarray scale=1

.options method=gear reltol=1e-4
.control
* Each code is charged twice, the second time with 0.5 pF more on the replica node, which
* gives the node's whole capacitance and the charge without assuming the mirror ideal.
save v(xcal.rep) v(xcal.branch) vvg#branch vrt#branch
op
let rrep_kohm = -0.4/vrt#branch/1000
print rrep_kohm
set rrep = "$&rrep_kohm"
foreach c 0 48 98 127
  alterparam code = $c
  reset
  tran 1n 3.7u
  meas tran vr find v(xcal.rep) at=3.65u
  meas tran vb find v(xcal.branch) at=3.65u
  set vrep = "$&vr"
  set vbr = "$&vb"
  alter c.xcal.cparrep = 550f
  tran 1n 3.7u
  meas tran vr find v(xcal.rep) at=3.65u
  set vadded = "$&vr"
  alter c.xcal.cparrep = 50f
  ac lin 1 1Meg 1Meg
  let cb = abs(imag(vvg#branch))/(2*pi*1e6)
  let cbank_$c = cb*1e12
  let vrep_$c = $vrep
  let crep_$c = 0.5*$vadded/($vrep - $vadded)
  let cextra_$c = crep_$c - cbank_$c
  let q_$c = crep_$c*$vrep
  let qideal_$c = 568.4e-9*$vbr/($rrep*1e3)*1e12
  print cbank_$c vrep_$c crep_$c cextra_$c q_$c qideal_$c
  let keep = crep_$c
  set crep_$c = "$&keep"
  let keep = cextra_$c
  set cextra_$c = "$&keep"
end

* code 0 loaded to the code 127 voltage: the mirror's output resistance alone
alterparam code = 0
reset
alter c.xcal.cparrep = 7.85p
tran 1n 3.7u
meas tran vr find v(xcal.rep) at=3.65u
let q_0_low = ($crep_0 + 7.8)*vr
print vr q_0_low
alter c.xcal.cparrep = 50f

* spread of the replica's own capacitance over the codes, share of the node
* Each code's vectors stay in the plot of its own run, so the loop keeps them as variables.
let spread_48_pct = 100*($cextra_48 - $cextra_0)/$crep_48
let spread_127_pct = 100*($cextra_127 - $cextra_0)/$crep_127
print spread_48_pct spread_127_pct
.endc
.end

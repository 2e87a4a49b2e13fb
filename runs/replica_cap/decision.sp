* comparator decision on the replica at codes around the tt result, latch as the search logic clocks it
.include ../../benches/circuit.sp

.param code=0 tclk=71.05n tcode=2.9u tcharge=3u
* the reset opens as the charge starts, and the latch is clocked one period after it ends
.param trst={tcharge} tlatch={tcharge+9*tclk}
.include sequence.sp

.options method=gear reltol=1e-4
.control
save v(xcal.rep) v(xcal.sense) v(cmp)
* code set 100 ns before the reset opens, then on the same edge as the search logic sets it
foreach t 2.9u 3u
alterparam tcode = $t
foreach c 46 47 48 49 50 51
  alterparam code = $c
  reset
  tran 1n 3.9u
  let diff = v(xcal.rep) - v(xcal.sense)
  meas tran vdiff find diff at=3.639u
  meas tran decision find v(cmp) at=3.8u
  let vdiff_mv_$c = vdiff*1000
  let decision_$c = decision/supply
  print vdiff_mv_$c decision_$c
end
end
.endc
.end

* comparator input capacitance on INP against its dc level, INN at 0.40 V, latch idle

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias dc 10u
XBIAS ibias vdd vdd vdd vdd vdd ib6 vdd vdd 0 bias

* comparator
VP inp 0 dc 0.2 ac 1
VN inn 0 0.4
VL lat 0 0
XCMP inp inn lat cmp ib6 vdd 0 afc_cmp

* capacitance at 1 MHz, tail and PN from the operating point
.control
foreach v 0.05 0.1 0.2 0.3 0.35 0.38 0.4 0.42
  alter vp dc = $v
  op
  echo "vrep $v"
  print v(xcmp.tail) v(xcmp.pn) v(xcmp.pp)
  ac lin 1 1Meg 1Meg
  let cin = -imag(vp#branch)/(2*pi*1e6)*1e15
  print cin
end
.endc
.end

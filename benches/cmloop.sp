* cmloop: common-mode loop gain of each OTA in the filter, 3 MHz code in full power and 978 kHz code in low power
.include probe_integrator.sp
.include ../design/biquad.sp
.include ../design/filter.sp

* capacitor code 0, the end of the range with the lower margin at tt
.param ccode=0
.csparam supply={vdd}

* supply, reference, bias current
VDD vdd 0 {vdd}
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 vdd vdd vdd vdd 0 bias

* mixer at rest, 100 Ohm a side
VINS ins 0 0.4
RINP ins inp 100
RINN ins inn 100

* Cutoff code 63 (3.03 MHz). For code 16 (978 kHz) VF falls to 0 V and VF4 lifts bit 4 to
* the supply. VF4 is a series source, not a driver of its own, because a separate driver for
* bit 4 moved the full-power figures in their fifth digit through the operating point.
VF fs 0 {vdd}
RF fs fa 1k
VF4 fa4 fa 0
XIF0 f0 fa vdd 0 sg13g2_buf_2
XIF1 f1 fa vdd 0 sg13g2_buf_2
XIF2 f2 fa vdd 0 sg13g2_buf_2
XIF3 f3 fa vdd 0 sg13g2_buf_2
XIF4 f4 fa4 vdd 0 sg13g2_buf_2
XIF5 f5 fa vdd 0 sg13g2_buf_2

* low-power mode, off until the control script raises it
VLP lp 0 0

* capacitor code from ccode
VC0 c0s 0 {vdd*(ccode - 2*floor(ccode/2))}
VC1 c1s 0 {vdd*(floor(ccode/2) - 2*floor(ccode/4))}
VC2 c2s 0 {vdd*(floor(ccode/4) - 2*floor(ccode/8))}
VC3 c3s 0 {vdd*(floor(ccode/8) - 2*floor(ccode/16))}
VC4 c4s 0 {vdd*(floor(ccode/16) - 2*floor(ccode/32))}
VC5 c5s 0 {vdd*(floor(ccode/32) - 2*floor(ccode/64))}
VC6 c6s 0 {vdd*(floor(ccode/64) - 2*floor(ccode/128))}
RC0 c0s c0a 1k
RC1 c1s c1a 1k
RC2 c2s c2a 1k
RC3 c3s c3a 1k
RC4 c4s c4a 1k
RC5 c5s c5a 1k
RC6 c6s c6a 1k
XOC0 c0 c0a vdd 0 sg13g2_buf_2
XOC1 c1 c1a vdd 0 sg13g2_buf_2
XOC2 c2 c2a vdd 0 sg13g2_buf_2
XOC3 c3 c3a vdd 0 sg13g2_buf_2
XOC4 c4 c4a vdd 0 sg13g2_buf_2
XOC5 c5 c5a vdd 0 sg13g2_buf_2
XOC6 c6 c6a vdd 0 sg13g2_buf_2

XFIL inp inn outp outn vref ib1 ib2 ib3 ib4 f0 f1 f2 f3 f4 f5 c0 c1 c2 c3 c4 c5 c6 lp vdd 0 filter

* next stage
COUTP outp 0 1p
COUTN outn 0 1p
RLOAD outp outn 50k

.control
* Newton, gmin and source stepping all fail on this operating point, and ngspice then falls
* back on a transient, which finds it. Going to a transient from rest at once saves most of
* the run, with the same margins; 100 ns steps stopped on a time step too small at code 127.
optran 0 0 0 20n 3u 0
set wr_singlescale
set wr_vecnames

* The common-mode feedback closes inside the OTA, from its own output pins to the sense
* node, so a break at the integrator's outputs carries none of it. We drive the OTA's own
* VCM input instead. VCM and the sense node face each other across one pair, so the sense
* node follows as h = T/(1 + T), and the post takes T = h/(1 - h).
* Full power at code 63 is written to cmloop_*.txt, then low power at code 16 to
* lp_cmloop_*.txt.
set prefix = cmloop
foreach mode 0 1
  if $mode = 1
    alter vlp dc = $&supply
    alter vf dc = 0
    alter vf4 dc = $&supply
    set prefix = lp_cmloop
  end

  foreach b 1 2
    foreach i 1 2
      set ota = xfil.xb{$b}.xi{$i}
      save v({$ota}.xa.cmo) v({$ota}.vcma)
      alter v.{$ota}.vinjc ac = 1
      ac dec 20 1k 2G
      let h = v({$ota}.xa.cmo)/v({$ota}.vcma)
      wrdata {$prefix}_b{$b}i{$i}.txt h
      alter v.{$ota}.vinjc ac = 0
    end
  end
end
.endc
.end

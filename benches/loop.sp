* loop: differential loop gain of each OTA in the filter, Middlebrook injection, 3 MHz code in full power and 978 kHz code in low power
.include probe_integrator.sp
.include ../design/biquad.sp
.include ../design/filter.sp

* ccode is set for each run, at both ends of the calibrated range, and lowp for the
* low-power runs, at FSEL 16
.param lowp=0
.csparam supply={vdd}
.csparam lowp={lowp}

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

* Cutoff code 63 (3.03 MHz) in full power. For code 16 (978 kHz) VF falls to 0 V and VF4
* lifts bit 4 to the supply. VF4 is a series source, not a driver of its own, because a
* separate driver for bit 4 moved the full-power figures in their fifth digit through the
* operating point.
VF fs 0 {vdd*(1 - lowp)}
RF fs fa 1k
VF4 fa4 fa {vdd*lowp}
XIF0 f0 fa vdd 0 sg13g2_buf_2
XIF1 f1 fa vdd 0 sg13g2_buf_2
XIF2 f2 fa vdd 0 sg13g2_buf_2
XIF3 f3 fa vdd 0 sg13g2_buf_2
XIF4 f4 fa4 vdd 0 sg13g2_buf_2
XIF5 f5 fa vdd 0 sg13g2_buf_2

* low-power mode
VLP lp 0 {vdd*lowp}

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
* the run, with the same margins. 100 ns steps stopped on a time step too small at code 127,
* and so did 20 ns steps with the Miller capacitors at half size (ss_cold, code 127), so the
* steps were 10 ns. The planted Miller fault is now judged at tt alone (row pm_tt), where
* 20 ns steps converge with it too (45.2 degrees at code 127). They take a loop run in about
* 60 % of the time, with every margin within 0.007 degrees of 10 ns steps (five corners,
* both codes, both modes).
optran 0 0 0 20n 3u 0
set wr_singlescale
set wr_vecnames

* A failed analysis ends the run, because every later one would spend minutes failing on the
* same operating point. done is made in the const plot here, and keeps 0 when an analysis
* leaves no plot.
let done = 0

* The OTA drives AP and AN inside the probe integrator. The series sources hold the load
* side at AP - AN - 1 differential, so both ratios come from AP and AN and the sources.
* Full power at code 63 is written to loop_*.txt, low power at code 16 to lp_loop_*.txt.
set prefix = loop
if lowp = 1
  set prefix = lp_loop
end
foreach b 1 2
  foreach i 1 2
    set ota = xfil.xb{$b}.xi{$i}

    * voltage injection
    save v({$ota}.ap) v({$ota}.an)
    alter v.{$ota}.vinjp ac = 0.5
    alter v.{$ota}.vinjn ac = -0.5
    let const.done = 0
    ac dec 20 1k 2G
    let const.done = length(v({$ota}.ap))
    if const.done = 0
      quit
    end
    let vy = v({$ota}.ap) - v({$ota}.an)
    let tv = -vy/(vy - 1)
    set vplot = $curplot
    alter v.{$ota}.vinjp ac = 0
    alter v.{$ota}.vinjn ac = 0

    * current injection
    save i(v.{$ota}.vinjp) i(v.{$ota}.vinjn)
    alter i.{$ota}.iinjp ac = 0.5
    alter i.{$ota}.iinjn ac = -0.5
    let const.done = 0
    ac dec 20 1k 2G
    let const.done = length(i(v.{$ota}.vinjp))
    if const.done = 0
      quit
    end
    let iy = i(v.{$ota}.vinjp) - i(v.{$ota}.vinjn)
    let ti = -iy/(iy + 1)
    let tv = {$vplot}.tv
    wrdata {$prefix}_b{$b}i{$i}.txt tv ti
    alter i.{$ota}.iinjp ac = 0
    alter i.{$ota}.iinjn ac = 0
  end
end
.endc
.end

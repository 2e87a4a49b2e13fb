* stimulus of the whole-circuit benches: supply ramp, reference, bias, clock, reset, cutoff code
.param tclk=71.05n tramp=0.5u trelease=1u
.csparam supply={vdd}

* supply ramped from zero, reference, bias current
VDD vdd 0 dc 0 pwl(0 0 {tramp} {vdd})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u

* clock and reset, real edges through 50 Ohm
VCLK clks 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
RCLK clks clk 50
VRST rsts 0 dc 0 pwl(0 0 {trelease} 0 {trelease+200p} {vdd})
RRST rsts rst_n 50

* cutoff code 44, 2.2 MHz
VF0 f0s 0 0
VF1 f1s 0 0
VF2 f2s 0 {vdd}
VF3 f3s 0 {vdd}
VF4 f4s 0 0
VF5 f5s 0 {vdd}
RF0 f0s fsel0 1k
RF1 f1s fsel1 1k
RF2 f2s fsel2 1k
RF3 f3s fsel3 1k
RF4 f4s fsel4 1k
RF5 f5s fsel5 1k

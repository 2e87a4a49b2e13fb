* filter bench circuit: the calibration side as after calibration, the filter at the code held
* Each run writes cutoff_code and held_logic, the sources on the cutoff code pins and on the
* search logic's outputs. The elements keep the order of the decks that were written whole,
* since the im3 figure moved by 0.6 dB with the order alone.

* mixer, 100 Ohm a side, common mode at VREF
EINP inps vref vind 0 0.5
EINN inns vref vind 0 -0.5
RINP inps inp 100
RINN inns inn 100

* clock stopped and reset released
VCLK clks 0 0
RCLK clks clk 50
VRST rsts 0 {vdd}
RRST rsts rst_n 50

* cutoff code pins
XCUTOFF f0s f1s f2s f3s f4s f5s cutoff_code
RF0 f0s fsel0 1k
RF1 f1s fsel1 1k
RF2 f2s fsel2 1k
RF3 f3s fsel3 1k
RF4 f4s fsel4 1k
RF5 f5s fsel5 1k

* search logic held
XHELD reset charge latch done sat r0 r1 r2 r3 r4 r5 r6 k0 k1 k2 k3 k4 k5 k6 lp held_logic

* LOWP pin low; the held lp stands for the logic's LP, through purcal's LP buffer
VLOWP lowp 0 0

* The calibration side comes first, so every device draws the mismatch it has in purcal.
XDUT vref ibias clk rst_n fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 lowp cal_done cal_sat
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 ib1 ib2 ib3 ib4 f0 f1 f2 f3 f4 f5 lpb
+ clki rsti cmp lowpi reset charge latch r0 r1 r2 r3 r4 r5 r6 k0 k1 k2 k3 k4 k5 k6 done sat lp
+ vdd 0 calibration_top
XFIL inp inn outp outn vref ib1 ib2 ib3 ib4 f0 f1 f2 f3 f4 f5
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 lpb vddf 0 filter

* next stage and pin loads
COUTP outp 0 1p
COUTN outn 0 1p
RLOAD outp outn 50k
CDONE cal_done 0 20f
CSAT cal_sat 0 20f

* rshunt as in benches/im3.sp
.options method=gear reltol=1e-4 sparse rshunt=1e12

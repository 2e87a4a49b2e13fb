* im3: calibration, then two tones through the filter at the 2.2 MHz code
.include circuit.sp
.include stimulus.sp

* two tones of 100 mV peak differential each, mixer 100 Ohm a side
VT1 vt1 0 dc 0 sin(0 0.1 700k)
VT2 vind vt1 dc 0 sin(0 0.1 800k)
EINP inps vref vind 0 0.5
EINN inns vref vind 0 -0.5
RINP inps inp 100
RINN inns inn 100

* low-power mode off
VLOWP lowp 0 0

XDUT inp inn outp outn vref ibias clk rst_n fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 lowp
+ cal_done cal_sat ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 vdd 0 purcal

* next stage and pin loads
COUTP outp 0 1p
COUTN outn 0 1p
RLOAD outp outn 50k
CDONE cal_done 0 20f
CSAT cal_sat 0 20f
CC0 ccode0 0 20f
CC1 ccode1 0 20f
CC2 ccode2 0 20f
CC3 ccode3 0 20f
CC4 ccode4 0 20f
CC5 ccode5 0 20f
CC6 ccode6 0 20f

* Each node has 1 TOhm to ground. With the supply at 0 V every switch of the filter is off,
* so its summing nodes, OTA outputs and capbank switch nodes see only off devices and
* capacitors, and the PSP devices add no gmin there. Without rshunt the first operating point
* has no solution but the transient fallback, which fails or not with the element order.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(cal_done)
+ v(ccode0) v(ccode1) v(ccode2) v(ccode3) v(ccode4) v(ccode5) v(ccode6)

* The window is 12 to 22 us, 7 and 8 cycles of the tones.
tran 5n 22u 0 5n
let vout = v(outp) - v(outn)
let done_level = v(cal_done)/supply
wrdata im3.txt vout done_level

* code read back from the logic
let last = length(v(ccode0)) - 1
let b0 = v(ccode0)[last] gt supply/2
let b1 = v(ccode1)[last] gt supply/2
let b2 = v(ccode2)[last] gt supply/2
let b3 = v(ccode3)[last] gt supply/2
let b4 = v(ccode4)[last] gt supply/2
let b5 = v(ccode5)[last] gt supply/2
let b6 = v(ccode6)[last] gt supply/2
let code = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6
print code
.endc
.end

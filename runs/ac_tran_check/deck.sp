* cutoff cross-check: .ac against a transient sine at the 2.2 MHz code, code read back and held
.include ../../benches/circuit.sp

.param tclk=71.05n tramp=0.5u trelease=1u
.csparam supply={vdd}

* supply ramped from zero, reference, bias current
VDD vdd 0 dc 0 pwl(0 0 {tramp} {vdd})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u

* mixer, 100 Ohm a side, common mode at VREF
VIND vind 0 dc 0 ac 1 sin(0 0 2.2meg)
EINP inps vref vind 0 0.5
EINN inns vref vind 0 -0.5
RINP inps inp 100
RINN inns inn 100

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

* code hold, open until the control script closes it
VH0 h0 0 0
VH1 h1 0 0
VH2 h2 0 0
VH3 h3 0 0
VH4 h4 0 0
VH5 h5 0 0
VH6 h6 0 0
RH0 h0 ccode0 1e12
RH1 h1 ccode1 1e12
RH2 h2 ccode2 1e12
RH3 h3 ccode3 1e12
RH4 h4 ccode4 1e12
RH5 h5 ccode5 1e12
RH6 h6 ccode6 1e12

XDUT inp inn outp outn vref ibias clk rst_n fsel0 fsel1 fsel2 fsel3 fsel4 fsel5
+ cal_done cal_sat ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 vdd 0 purcal

* next stage
COUTP outp 0 1p
COUTN outn 0 1p
RLOAD outp outn 50k
CDONE cal_done 0 20f
CSAT cal_sat 0 20f

.options method=gear reltol=1e-4 sparse
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vind) v(cal_done)
+ v(ccode0) v(ccode1) v(ccode2) v(ccode3) v(ccode4) v(ccode5) v(ccode6)
tran 5n 9.6u

meas tran done find v(cal_done) at=9.6u
let cal_done_level = done/supply
print cal_done_level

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

* hold the code nets at that code, supply at its DC level
alter vdd dc = $&supply
let h0 = b0*supply
let h1 = b1*supply
let h2 = b2*supply
let h3 = b3*supply
let h4 = b4*supply
let h5 = b5*supply
let h6 = b6*supply
alter vh0 dc = $&h0
alter vh1 dc = $&h1
alter vh2 dc = $&h2
alter vh3 dc = $&h3
alter vh4 dc = $&h4
alter vh5 dc = $&h5
alter vh6 dc = $&h6
alter rh0 = 1
alter rh1 = 1
alter rh2 = 1
alter rh3 = 1
alter rh4 = 1
alter rh5 = 1
alter rh6 = 1

* gain at 2.2 MHz by .ac
ac lin 3 2.19meg 2.21meg
let h = mag(v(outp) - v(outn))
meas ac gain_ac find h at=2.2meg
let gain_ac_db = 20*log10(gain_ac)
print gain_ac_db
set gacdb = "$&gain_ac_db"

* the same gain from a transient sine, 11 whole periods after the filter has settled
alter @vind[sin] = [ 0 0.05 2.2meg ]
tran 2n 9u
let w = 2*pi*2.2meg
let out = v(outp) - v(outn)
let outc = out*cos(w*time)
let outs = out*sin(w*time)
let inc = v(vind)*cos(w*time)
let ins = v(vind)*sin(w*time)
meas tran oc integ outc from=4u to=9u
meas tran os integ outs from=4u to=9u
meas tran ic integ inc from=4u to=9u
meas tran is integ ins from=4u to=9u
let gain_tran_db = 10*log10((oc^2 + os^2)/(ic^2 + is^2))
print gain_tran_db

* 0.17 dB of gain at the cutoff is 1 % of cutoff
* the transient has a plot of its own, so the .ac figure comes from a variable
let diff_db = gain_tran_db - $gacdb
let diff_pct = diff_db/0.17
print diff_db diff_pct
.endc
.end

* filter: calibration of the whole circuit, then AC and noise at the code read back
.include circuit.sp
.include stimulus.sp

* mixer, 100 Ohm a side, common mode at VREF
VIND vind 0 dc 0 ac 1
EINP inps vref vind 0 0.5
EINN inns vref vind 0 -0.5
RINP inps inp 100
RINN inns inn 100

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

* low-power mode off
VLOWP lowp 0 0

XDUT inp inn outp outn vref ibias clk rst_n fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 lowp
+ cal_done cal_sat ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 vdd 0 purcal

* next stage
COUTP outp 0 1p
COUTN outn 0 1p
RLOAD outp outn 50k
CDONE cal_done 0 20f
CSAT cal_sat 0 20f

* rshunt as in benches/im3.sp, for the floating nodes of the supply at 0 V
.options method=gear reltol=1e-4 sparse rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) i(vdd) v(vdd) v(cal_done) v(cal_sat)
+ v(ccode0) v(ccode1) v(ccode2) v(ccode3) v(ccode4) v(ccode5) v(ccode6)
+ v(xdut.xcal.branch) v(xdut.xcal.sense) v(xdut.xcal.xrs.nf) v(xdut.xfil.xb1.xrip.nf) v(xdut.xfil.xb1.s1p)
* trtol 20, as in the filter bench's calibration deck (purcal/filter_split.py)
set xtrtol=20
tran 5n 9.6u

* power over the end of the run, calibration done
meas tran ivdd avg i(vdd) from=9.1u to=9.6u
meas tran done find v(cal_done) at=9.6u
meas tran saturated find v(cal_sat) at=9.6u
meas tran vbranch find v(xdut.xcal.branch) at=9.6u
meas tran vsense find v(xdut.xcal.sense) at=9.6u
meas tran vsense_r find v(xdut.xcal.xrs.nf) at=9.6u
let p_mw = -ivdd*supply*1000
* Ron against R of the sense branch, which the replica is compared with
let ron_r_replica = (vsense - vsense_r)/vsense_r
let cal_done_level = done/supply
let cal_sat_level = saturated/supply
let branch_err_mv = (vbranch - 0.4)*1000
print p_mw ron_r_replica cal_done_level cal_sat_level branch_err_mv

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

* Hold the code nets at that code, supply at its DC level. No operating point at the full
* supply converges by Newton, gmin or source stepping, and ngspice's transient fallback takes
* the supply ramp's value at time zero, 0 V, which leaves a dead filter for .ac. So the supply
* is made constant, and each operating point is a transient from rest at the full supply.
* optran's own source ramp is left off: with it, IBIAS stayed at 0.16 V and the OTAs starved.
alter vdd dc = $&supply
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
optran 0 0 0 20n 3u 0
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

* 2.2 MHz code, every node saved from here, since .noise refuses a save list
delete all
ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
let ron_branch = abs((v(xdut.xfil.xb1.xrip.nf) - v(xdut.xfil.xb1.s1p))/(v(inp) - v(xdut.xfil.xb1.xrip.nf)))
let ron_r_filter = ron_branch[0]
print ron_r_filter
wrdata ac_fsel44.txt h

* noise at the same code
noise v(outp,outn) vind dec 20 10k 3Meg
setplot noise1
wrdata noise_fsel44.txt inoise_spectrum
setplot ac1

* 280 kHz code
alter vf2 dc = 0
alter vf3 dc = 0
alter vf5 dc = 0
ac dec 50 1k 30Meg
let h = v(outp) - v(outn)
wrdata ac_fsel0.txt h

* capacitor code 48 before calibration, 2.2 MHz code
alter vf2 dc = $&supply
alter vf3 dc = $&supply
alter vf5 dc = $&supply
alter vh0 dc = 0
alter vh1 dc = 0
alter vh2 dc = 0
alter vh3 dc = 0
alter vh4 dc = $&supply
alter vh5 dc = $&supply
alter vh6 dc = 0
ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
wrdata ac_code48.txt h
.endc
.end

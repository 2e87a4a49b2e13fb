* mode: low-power start-up with every OTA output at the supply, then LOWP edges at the 978 kHz code
.include circuit.sp

* The outputs are released at thold and read 3 us later, just before the step to code 16.
* LOWP then falls and rises, each state lasting 6 us, so that its final levels come 1 us after
* the reading 5 us after its edge. purcal/post.py takes every time from the saved sources.
.param tramp=0.5u thold=1.5u tfsel=4.5u tfall=6u trise=12u
.csparam supply={vdd}

* supply ramped from zero, reference, bias current
VDD vdd 0 dc 0 pwl(0 0 {tramp} {vdd})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u

* Logic held in reset, so the capacitor code stays at 48. The clock is stopped, because its
* edges would only add time steps to a run in which no flop may change.
VCLK clk 0 0
VRST rsts 0 0
RRST rsts rst_n 50

* cutoff code 0 (280 kHz), bit 4 raised at tfsel for code 16 (978 kHz)
VF0 fsel0 0 0
VF1 fsel1 0 0
VF2 fsel2 0 0
VF3 fsel3 0 0
VF4 f4s 0 dc 0 pwl(0 0 {tfsel} 0 {tfsel+200p} {vdd})
VF5 fsel5 0 0
RF4 f4s fsel4 1k

* LOWP follows the supply ramp, falls at tfall and rises again at trise
VLOWP lowps 0 dc 0 pwl(0 0 {tramp} {vdd} {tfall} {vdd} {tfall+200p} 0 {trise} 0 {trise+200p} {vdd})
RLOWP lowps lowp 1k

* mixer at rest, 100 Ohm a side
VIN ins vref 0
RINP ins inp 100
RINN ins inn 100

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

* Every OTA output is held at the supply through the power-up and released at thold, with
* each first-stage output held at VSS, as in benches/startup.sp.
VHOLD hold 0 dc 0 pwl(0 0 {thold} 0 {thold+200p} {vdd})
VHOLDN holdn 0 dc 0 pwl(0 0 {tramp} {vdd} {thold} {vdd} {thold+200p} 0)
XH1 xdut.xfil.xb1.o1p hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u     ; holds the output at VDD until thold
XH2 xdut.xfil.xb1.o1n hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u     ; as XH1
XH3 xdut.xfil.mp hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u          ; as XH1
XH4 xdut.xfil.mn hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u          ; as XH1
XH5 xdut.xfil.xb2.o1p hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u     ; as XH1
XH6 xdut.xfil.xb2.o1n hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u     ; as XH1
XH7 outp hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u                  ; as XH1
XH8 outn hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u                  ; as XH1

* first-stage outputs held low
XL1 xdut.xfil.xb1.xi1.xa.d1p holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; turns the output stage off
XL2 xdut.xfil.xb1.xi1.xa.d1n holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; as XL1
XL3 xdut.xfil.xb1.xi2.xa.d1p holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; as XL1
XL4 xdut.xfil.xb1.xi2.xa.d1n holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; as XL1
XL5 xdut.xfil.xb2.xi1.xa.d1p holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; as XL1
XL6 xdut.xfil.xb2.xi1.xa.d1n holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; as XL1
XL7 xdut.xfil.xb2.xi2.xa.d1p holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; as XL1
XL8 xdut.xfil.xb2.xi2.xa.d1n holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; as XL1

* rshunt as in benches/startup.sp, for the floating nodes of the supply at 0 V
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xfil.mp) v(xdut.xfil.mn) v(vref) v(vdd) i(vdd) v(hold) v(lowp)
+ v(fsel4) v(xdut.lpb) v(ccode0) v(ccode1) v(ccode2) v(ccode3) v(ccode4) v(ccode5) v(ccode6)
* trtol back to 20 with the code model in the circuit, as in benches/startup.sp
set xtrtol=20
tran 10n 18u
let mp = v(xdut.xfil.mp)
let mn = v(xdut.xfil.mn)
let idd = -i(vdd)
let lp = v(xdut.lpb)
let k0 = v(ccode0)
let k1 = v(ccode1)
let k2 = v(ccode2)
let k3 = v(ccode3)
let k4 = v(ccode4)
let k5 = v(ccode5)
let k6 = v(ccode6)
wrdata mode.txt outp outn mp mn vref vdd idd hold lowp fsel4 lp k0 k1 k2 k3 k4 k5 k6
.endc
.end

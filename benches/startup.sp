* startup: power-up of the whole circuit with every OTA output held at the supply
.include circuit.sp

.param tclk=71.05n tramp=0.5u trelease=1u thold=1.5u
.csparam supply={vdd}

* supply ramped from zero, reference, bias current
VDD vdd 0 dc 0 pwl(0 0 {tramp} {vdd})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u

* mixer at rest, 100 Ohm a side
VIN ins vref 0
RINP ins inp 100
RINN ins inn 100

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

XDUT inp inn outp outn vref ibias clk rst_n fsel0 fsel1 fsel2 fsel3 fsel4 fsel5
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

* Every OTA output is held at the supply through the power-up and released at thold. An
* .ic alone does not do it, because at time zero the supply is still at 0 V and the drain
* junctions empty those nodes within a nanosecond. A pull-up alone only fights the output
* stage to about 0.64 V, so each OTA's first-stage outputs are held at VSS as well, which is
* the state of an OTA stuck with its outputs at VDD.
VHOLD hold 0 dc 0 pwl(0 0 {thold} 0 {thold+200p} {vdd})
VHOLDN holdn 0 dc 0 pwl(0 0 {tramp} {vdd} {thold} {vdd} {thold+200p} 0)
XH1 xdut.xfil.xb1.o1p hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u
XH2 xdut.xfil.xb1.o1n hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u
XH3 xdut.xfil.mp hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u
XH4 xdut.xfil.mn hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u
XH5 xdut.xfil.xb2.o1p hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u
XH6 xdut.xfil.xb2.o1n hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u
XH7 outp hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u
XH8 outn hold vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=7.6p ad=7.6p ps=44u pd=44u

* first-stage outputs held low
XL1 xdut.xfil.xb1.xi1.xa.d1p holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL2 xdut.xfil.xb1.xi1.xa.d1n holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL3 xdut.xfil.xb1.xi2.xa.d1p holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL4 xdut.xfil.xb1.xi2.xa.d1n holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL5 xdut.xfil.xb2.xi1.xa.d1p holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL6 xdut.xfil.xb2.xi1.xa.d1n holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL7 xdut.xfil.xb2.xi2.xa.d1p holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XL8 xdut.xfil.xb2.xi2.xa.d1n holdn 0 0 sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xfil.mp) v(xdut.xfil.mn) v(vref) v(vdd)
tran 2n 4u
let mp = v(xdut.xfil.mp)
let mn = v(xdut.xfil.mn)
wrdata startup.txt outp outn mp mn vref vdd
.endc
.end

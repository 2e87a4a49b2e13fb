* startup: power-up of the whole circuit with every OTA output held at the supply, then its
* calibration in the same transient, the logic acting from power-up to CAL_DONE
.include circuit.sp
.include stimulus.sp
.param thold=1.5u

* mixer at rest, 100 Ohm a side
VIN ins vref 0
RINP ins inp 100
RINN ins inn 100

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

* Each node has 1 TOhm to ground. With the supply at 0 V every switch of the filter is off,
* so its summing nodes, OTA outputs and capbank switch nodes see only off devices and
* capacitors, and the PSP devices add no gmin there. Without rshunt the first operating point
* has no solution but the transient fallback, which fails or not with the element order.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xfil.mp) v(xdut.xfil.mn) v(vref) v(vdd) v(cal_done)
+ v(ccode0) v(ccode1) v(ccode2) v(ccode3) v(ccode4) v(ccode5) v(ccode6)
* With a code model in the circuit ngspice lowers trtol from SPICE's 7 to 1. xtrtol sets it to
* 20, as in the filter bench's calibration deck (purcal/filter_split.py).
set xtrtol=20

* CAL_DONE rises and the filter takes its code 112 clock periods after the reset release,
* at 8.96 us. The run ends 0.64 us later, where the levels are read.
tran 5n 9.6u
let mp = v(xdut.xfil.mp)
let mn = v(xdut.xfil.mn)
let done = v(cal_done)
let k0 = v(ccode0)
let k1 = v(ccode1)
let k2 = v(ccode2)
let k3 = v(ccode3)
let k4 = v(ccode4)
let k5 = v(ccode5)
let k6 = v(ccode6)
wrdata startup.txt outp outn mp mn vref vdd done k0 k1 k2 k3 k4 k5 k6
.endc
.end

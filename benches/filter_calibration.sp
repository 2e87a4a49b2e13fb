* filter bench, calibration: purcal less its filter, the filter's capbanks as the code's load
.include ../design/calibration.sp
.include ../design/calibration_top.sp
.include stimulus.sp

* low-power mode off; the calibration runs at full power in either mode
VLOWP lowp 0 0

XDUT vref ibias clk rst_n fsel0 fsel1 fsel2 fsel3 fsel4 fsel5 lowp cal_done cal_sat
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 ib1 ib2 ib3 ib4 f0 f1 f2 f3 f4 f5 lpb
+ clki rsti cmp lowpi reset charge latch r0 r1 r2 r3 r4 r5 r6 k0 k1 k2 k3 k4 k5 k6 done sat lp
+ vdd 0 calibration_top
XLOG clki rsti cmp f0 f1 f2 f3 f4 f5 lowpi reset charge latch r0 r1 r2 r3 r4 r5 r6
+ k0 k1 k2 k3 k4 k5 k6 done sat lp afc_logic

* code nets' load
* The switches of the filter's eight capbanks load the code nets. Their channels sit at the
* integrators' virtual ground, which the OTAs hold, so a source holds it here. The run writes
* code_load from the netlist's capbank, one device a bit.
VGROUND vground 0 0.4
XLOAD vground ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 code_load

* pin loads
CDONE cal_done 0 20f
CSAT cal_sat 0 20f

* rshunt as in benches/im3.sp, for the floating nodes of the supply at 0 V
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* With a code model in the circuit ngspice lowers the truncation-error tolerance trtol from
* SPICE's 7 to 1. xtrtol sets it: 7 took 40 % fewer time points than 1 for the same code, and
* 20 a further 20 %, with the same code at the five corners and the replica's end of charge
* within 0.006 mV of trtol 7 (runs/replica_path, tt).
set xtrtol=20
save i(vdd) v(cal_done) v(cal_sat) v(ccode0) v(ccode1) v(ccode2) v(ccode3) v(ccode4) v(ccode5) v(ccode6)
+ v(xdut.xcal.branch) v(xdut.xcal.sense) v(xdut.xcal.xrs.nf)
tran 5n 9.6u

* supply current over the end of the run, calibration done
meas tran ivdd avg i(vdd) from=9.1u to=9.6u
meas tran done find v(cal_done) at=9.6u
meas tran saturated find v(cal_sat) at=9.6u
meas tran vbranch find v(xdut.xcal.branch) at=9.6u
meas tran vsense find v(xdut.xcal.sense) at=9.6u
meas tran vsense_r find v(xdut.xcal.xrs.nf) at=9.6u
let p_calibration_mw = -ivdd*supply*1000
* Ron against R of the sense branch, which the replica is compared with
let ron_r_replica = (vsense - vsense_r)/vsense_r
let cal_done_level = done/supply
let cal_sat_level = saturated/supply
let branch_err_mv = (vbranch - 0.4)*1000
print p_calibration_mw ron_r_replica cal_done_level cal_sat_level branch_err_mv

* code read back from the logic
let last = length(v(ccode0)) - 1
let b0 = v(ccode0)[last] gt supply/2
let b1 = v(ccode1)[last] gt supply/2
let b2 = v(ccode2)[last] gt supply/2
let b3 = v(ccode3)[last] gt supply/2
let b4 = v(ccode4)[last] gt supply/2
let b5 = v(ccode5)[last] gt supply/2
let b6 = v(ccode6)[last] gt supply/2
let code = 1*b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6
print code
.endc

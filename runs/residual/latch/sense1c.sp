* latch once a step for a whole period, previous trial kept (at 10 mV), INN behind the sense
* branch, INP held on the replica capacitance
.include cells.inc
.include ../../../cells/afc_cmp.sp
.param prev=10m x0=6.0m dx=0.02m
.param lperiod={12*71.05n} lwidth={71.05n-200p}
.control
set outfile = sense1c.txt
.endc
.include bench.inc

* INP charged over periods 1 to 8 of a step, then left on 24 pF
VCHG chg 0 pulse(0 1 {71.05n} 1n 1n {8*71.05n-1n} {12*71.05n})
SCHG inps inp chg 0 charge
.model charge sw vt=0.5 vh=0 ron=100 roff=1e12
CREP inp 0 24p

* INN behind the Thevenin resistance of the sense branch (rth.sp) and its wiring
RSN inns inn 36.15k
CPARSN inn 0 30f

.end

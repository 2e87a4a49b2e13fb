* filter alone at code 127, ideal bias sinks and code levels, operating point by gmin stepping alone
.include ../../design/integrator.sp
.include ../../design/biquad.sp
.include ../../design/filter.sp
.csparam supply={vdd}

* supply, reference and bias
VDDF vddf 0 {vdd}
VREF vref 0 0.4
IB1 ib1 0 10u
IB2 ib2 0 10u
IB3 ib3 0 10u
IB4 ib4 0 10u

* input at rest
VINP inp 0 0.4
VINN inn 0 0.4

* cutoff code 44, capacitor code 127, every switch on
VF0 f0 0 0
VF1 f1 0 0
VF2 f2 0 {vdd}
VF3 f3 0 {vdd}
VF4 f4 0 0
VF5 f5 0 {vdd}
VC0 ccode0 0 {vdd}
VC1 ccode1 0 {vdd}
VC2 ccode2 0 {vdd}
VC3 ccode3 0 {vdd}
VC4 ccode4 0 {vdd}
VC5 ccode5 0 {vdd}
VC6 ccode6 0 {vdd}

XFIL inp inn outp outn vref ib1 ib2 ib3 ib4 f0 f1 f2 f3 f4 f5
+ ccode0 ccode1 ccode2 ccode3 ccode4 ccode5 ccode6 vddf 0 filter
RLOAD outp outn 50k

.options method=gear reltol=1e-4 sparse rshunt=1e12
.control
set num_threads=1
set ngdebug
optran 0 1 0 0 1u 0
op
let p_filter_mw = -i(vddf)*supply*1000
print p_filter_mw v(outp) v(outn)
.endc

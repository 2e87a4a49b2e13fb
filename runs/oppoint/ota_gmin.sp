* one OTA in unity feedback through 35 kOhm, operating point by gmin stepping alone
.csparam supply={vdd}
VDD vdd 0 {vdd}
VREF vref 0 0.4
IB ib 0 10u
VINP inp 0 0.4
VINN inn 0 0.4
RIP inp sp 35k
RIN inn sn 35k
RFP outn sp 35k
RFN outp sn 35k
XA sn sp outp outn vref ib vdd 0 ota
.options method=gear reltol=1e-4 sparse rshunt=1e12
.control
set num_threads=1
set ngdebug
optran 0 1 0 0 1u 0
op
print v(outp) v(outn) v(sp) v(sn)
.endc

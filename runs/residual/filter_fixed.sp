* filter cutoff at a held capacitor code, for the filter's own share of the random error
.include ../../benches/probe_integrator.sp
.include ../../design/biquad.sp
.include ../../design/filter.sp
.csparam supply={vdd}

VDD vdd 0 {vdd}
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u
XBIAS ibias ib1 ib2 ib3 ib4 vdd vdd vdd vdd 0 bias

* mixer, 100 Ohm a side
VIND vind 0 dc 0 ac 1
EINP inps vref vind 0 0.5
EINN inns vref vind 0 -0.5
RINP inps inp 100
RINN inns inn 100

* cutoff code 44 and capacitor code 48
VLO lo 0 0
VHI hi 0 {vdd}
XFIL inp inn outp outn vref ib1 ib2 ib3 ib4 lo lo hi hi lo hi lo lo lo lo hi hi lo vdd 0 filter

* next stage
COUTP outp 0 1p
COUTN outn 0 1p
RLOAD outp outn 50k

.control
ac dec 200 1Meg 4Meg
let h = v(outp) - v(outn)
let g = db(h)
meas ac fc_hz when g=-3.0103 fall=1
print fc_hz
.endc
.end

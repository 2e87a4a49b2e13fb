* filter cutoff at a forced capacitor code, with the transistor OTA or a high-gain stand-in
* Run by run.sh, which sets the corner header, the OTA file and the code.
.include corner.spice
.include ota_under_test.sp
.include ../../cells/rarray.sp
.include ../../cells/capbank.sp
.include ../../design/integrator.sp
.include ../../design/biquad.sp
.include ../../design/filter.sp
.include code.spice

VDD vdd 0 {vdd}
VREF vrefs 0 0.4
RREF vrefs vref 100
IB1 vdd ib1 10u
IB2 vdd ib2 10u
IB3 vdd ib3 10u
IB4 vdd ib4 10u
XB ib1 ib2 ib3 ib4 vdd 0 ibsink

VIND vind 0 dc 0 ac 1
EINP inps vref vind 0 0.5
EINN inns vref vind 0 -0.5
RINP inps inp 100
RINN inns inn 100

VF f 0 0
VC0 c0 0 {vdd*b0}
VC1 c1 0 {vdd*b1}
VC2 c2 0 {vdd*b2}
VC3 c3 0 {vdd*b3}
VC4 c4 0 {vdd*b4}
VC5 c5 0 {vdd*b5}
VC6 c6 0 {vdd*b6}
XFIL inp inn outp outn vref ib1 ib2 ib3 ib4 f f f f f f c0 c1 c2 c3 c4 c5 c6 vdd 0 filter
COUTP outp 0 1p
COUTN outn 0 1p
RLOAD outp outn 50k

* the bench's bias block stand-in
.subckt ibsink a b c d vdd vss
XD n n vss vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
IREF vdd n 10u
XA a n vss vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XB b n vss vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XC c n vss vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XE d n vss vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends ibsink

.options sparse
.control
ac dec 200 50k 1Meg
let h = db(v(outp) - v(outn))
meas ac h0 find h at=50k
let hn = h - h0
meas ac fc_hz when hn=-3.0103
.endc
.end

* integrator with loop-gain injection at the OTA outputs and at its VCM pin
.subckt integrator SP SN OUTP OUTN VCM IB C0 C1 C2 C3 C4 C5 C6 LP VDD VSS
* SP is the summing node of OUTP, so a resistor from X into SP gives OUTP = -X/(sRC).
XA SN SP AP AN VCMA IB LP VDD VSS ota

* injection, every source off until the control script alters it
VINJP AP OUTP dc 0 ac 0
VINJN AN OUTN dc 0 ac 0
IINJP VSS OUTP dc 0 ac 0
IINJN VSS OUTN dc 0 ac 0
VINJC VCMA VCM dc 0 ac 0

* integrating capacitors
XBP TP SP C0 C1 C2 C3 C4 C5 C6 VSS capbank
XBN TN SN C0 C1 C2 C3 C4 C5 C6 VSS capbank

* phase lead against the OTA's finite bandwidth
* The series resistor cancels the rise of the 2.2 MHz cutoff that Q enhancement gives.
XRSP OUTP TP VSS rppd w=6u l=1.075u                               ; 58 Ohm, 0.93 ns with 16 pF
XRSN OUTN TN VSS rppd w=6u l=1.075u

* trim
* The replica node's extra capacitance (1.60 pF, extracted, tt) plus half a unit, less 0.13 pF,
* which centres the calibrated cutoff between the coldest and hottest corners (filter bench,
* extracted array, no mismatch: -1.57 % at ff_cold to +0.94 % at ss_hot with 1.560 pF).
XTP TP SP cap_cmim w=30.65u l=30.65u                             ; 1.414 pF
XTN TN SN cap_cmim w=30.65u l=30.65u

* wiring
CPARSP SP VSS 60f
CPARSN SN VSS 60f
CPAROP OUTP VSS 80f
CPARON OUTN VSS 80f
.ends integrator

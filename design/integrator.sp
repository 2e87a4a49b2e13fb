* integrator: OTA with a capbank and trim capacitor on each side
.subckt integrator SP SN OUTP OUTN VCM IB C0 C1 C2 C3 C4 C5 C6 LP VDD VSS
* SP is the summing node of OUTP, so a resistor from X into SP gives OUTP = -X/(sRC).
XA SN SP OUTP OUTN VCM IB LP VDD VSS ota

* integrating capacitors
XBP TP SP C0 C1 C2 C3 C4 C5 C6 VSS capbank
XBN TN SN C0 C1 C2 C3 C4 C5 C6 VSS capbank

* phase lead against the OTA's finite bandwidth
* The series resistor cancels the rise of the 2.2 MHz cutoff that Q enhancement gives.
XRSP OUTP TP VSS rppd w=6u l=1.075u                               ; 58 Ohm, 0.93 ns with 16 pF
XRSN OUTN TN VSS rppd w=6u l=1.075u

* trim
* The replica node's extra capacitance (1.56 pF, extracted, tt) plus half a unit, less 0.19 pF,
* which centres the calibrated cutoff over the five corners (filter bench, extracted array, no
* mismatch: -1.27 % at ss_hot to +0.99 % at ss_cold, both at the 280 kHz code).
XTP TP SP cap_cmim w=30.65u l=30.65u                             ; 1.414 pF
XTN TN SN cap_cmim w=30.65u l=30.65u

* wiring
CPARSP SP VSS 60f
CPARSN SN VSS 60f
CPAROP OUTP VSS 80f
CPARON OUTN VSS 80f
.ends integrator

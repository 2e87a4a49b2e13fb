* integrator with loop-gain injection at the OTA outputs and at its VCM pin
.subckt integrator SP SN OUTP OUTN VCM IB C0 C1 C2 C3 C4 C5 C6 VDD VSS
* SP is the summing node of OUTP, so a resistor from X into SP gives OUTP = -X/(sRC).
XA SN SP AP AN VCMA IB VDD VSS ota

* injection, every source off until the control script alters it
VINJP AP OUTP dc 0 ac 0
VINJN AN OUTN dc 0 ac 0
IINJP VSS OUTP dc 0 ac 0
IINJN VSS OUTN dc 0 ac 0
VINJC VCMA VCM dc 0 ac 0

* integrating capacitors
XBP OUTP SP C0 C1 C2 C3 C4 C5 C6 VSS capbank
XBN OUTN SN C0 C1 C2 C3 C4 C5 C6 VSS capbank

* trim: the replica node's own capacitance plus half a unit
XTP OUTP SP cap_cmim w=26.39u l=26.39u                           ; 1.049 pF, replica node 1.015 pF at tt plus 33.6 fF
XTN OUTN SN cap_cmim w=26.39u l=26.39u

* wiring
CPARSP SP VSS 60f
CPARSN SN VSS 60f
CPAROP OUTP VSS 80f
CPARON OUTN VSS 80f
.ends integrator

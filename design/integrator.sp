* integrator: OTA with a capbank and trim capacitor on each side
.subckt integrator SP SN OUTP OUTN VCM IB C0 C1 C2 C3 C4 C5 C6 VDD VSS
* SP is the summing node of OUTP, so a resistor from X into SP gives OUTP = -X/(sRC).
XA SN SP OUTP OUTN VCM IB VDD VSS ota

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

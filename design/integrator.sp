* integrator: OTA with a capbank and trim capacitor on each side
.subckt integrator SP SN OUTP OUTN VCM IB C0 C1 C2 C3 C4 C5 C6 LP VDD VSS
* SP is the summing node of OUTP, so a resistor from X into SP gives OUTP = -X/(sRC).
XA SN SP OUTP OUTN VCM IB LP VDD VSS ota

* integrating capacitors
XBP OUTP TP C0 C1 C2 C3 C4 C5 C6 VSS capbank
XBN OUTN TN C0 C1 C2 C3 C4 C5 C6 VSS capbank

* trim
* The replica node's extra capacitance (1.56 pF, extracted, tt) plus half a unit, less 0.19 pF,
* which centres the calibrated cutoff over the five corners (filter bench, extracted array, no
* mismatch: -1.27 % at ss_hot to +0.99 % at ss_cold, both at the 280 kHz code).
XTP OUTP TP cap_cmim w=30.65u l=30.65u                           ; 1.414 pF
XTN OUTN TN cap_cmim w=30.65u l=30.65u

* phase lead against the OTA's finite bandwidth
* The series resistor cancels the rise of the cutoff that Q enhancement gives, so it follows
* gm1: 58 Ohm in full power, 185 Ohm in low power (gm1 falls 3.02 to 3.34 times over the
* corners, 3.18 at tt). The switch sits in a branch beside the fixed resistor, on the summing
* node where nothing swings, so its Ron spread over the corners (3 to 17 Ohm) reaches the
* full-power lead at 47 %.
XRSP TP SP VSS rppd w=1.885u l=1.075u                             ; 185 Ohm, the low-power lead
XRSN TN SN VSS rppd w=1.885u l=1.075u
XRBP TP BP VSS rppd w=4.66u l=1.075u                              ; 75 Ohm, with the switch 58 Ohm beside XRSP
XRBN TN BN VSS rppd w=4.66u l=1.075u
XSBP BP LPB SP VSS sg13_lv_nmos w=320u l=0.13u ng=64 as=60.8p ad=60.8p ps=369u pd=369u ; 5 Ohm at tt, 17 Ohm at ss_cold
XSBN BN LPB SN VSS sg13_lv_nmos w=320u l=0.13u ng=64 as=60.8p ad=60.8p ps=369u pd=369u
XIP LPB LP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; lead switches closed in full power
XIN LPB LP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wiring
CPARSP SP VSS 60f
CPARSN SN VSS 60f
CPAROP OUTP VSS 80f
CPARON OUTN VSS 80f
.ends integrator

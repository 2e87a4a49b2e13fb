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
XBP CP TP C0 C1 C2 C3 C4 C5 C6 VSS capbank
XBN CN TN C0 C1 C2 C3 C4 C5 C6 VSS capbank

* trim
* The replica node's extra capacitance (1.56 pF, extracted, tt) plus half a unit, less 0.19 pF,
* which centres the calibrated cutoff over the five corners (filter bench, extracted array, no
* mismatch: -1.27 % at ss_hot to +0.99 % at ss_cold, both at the 280 kHz code).
XTP CP TP cap_cmim w=30.65u l=30.65u                              ; 1.414 pF
XTN CN TN cap_cmim w=30.65u l=30.65u

* phase lead against the OTA's finite bandwidth
* The series resistance cancels the rise of the cutoff that Q enhancement gives, so it follows
* gm1: 61 Ohm in full power and 185 Ohm in low power, where gm1 is 3.02 to 3.34 times lower
* over the corners. XRAP on the output side is fixed. XRSP and the switched branch beside it sit
* on the summing-node side, where the switch sees no swing, and the switch's Ron (1.4 to 7.6 Ohm
* over the corners) reaches the full-power lead at 63 %.
XRAP OUTP CP VSS rppd w=12u l=1.075u                              ; 29 Ohm, in both modes
XRAN OUTN CN VSS rppd w=12u l=1.075u
XRSP TP SP VSS rppd w=2.235u l=1.075u                             ; 156 Ohm, the rest of the low-power lead
XRSN TN SN VSS rppd w=2.235u l=1.075u
XRBP TP BP VSS rppd w=9.12u l=1.075u                              ; 38 Ohm, with the switch 32 Ohm beside XRSP
XRBN TN BN VSS rppd w=9.12u l=1.075u
XSBP BP GP SP VSS sg13_lv_nmos w=720u l=0.13u ng=144 as=136.8p ad=136.8p ps=830u pd=830u ; 2.4 Ohm at tt, 7.6 Ohm at ss_cold
XSBN BN GN SN VSS sg13_lv_nmos w=720u l=0.13u ng=144 as=136.8p ad=136.8p ps=830u pd=830u

* The switch gates take LPB through 40 kOhm, so above about 6 MHz each gate follows its channel
* and the channel's capacitance stops loading the summing node at the loop's crossover. With
* the gates held at LPB the margin at code 127 was 0.6 degrees lower (tt, 480 um switches).
XRGP LPB GP VSS rppd w=1u l=154u                                  ; 40 kOhm
XRGN LPB GN VSS rppd w=1u l=154u
XIP LPB LP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; lead switches closed in full power
XIN LPB LP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wiring
CPARSP SP VSS 60f
CPARSN SN VSS 60f
CPAROP OUTP VSS 80f
CPARON OUTN VSS 80f
.ends integrator

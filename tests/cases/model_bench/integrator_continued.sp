* integrator with its OTA line continued and a comment beside the lead
.subckt integrator SP SN OUTP OUTN VCM IB C0 C1 C2 C3 C4 C5 C6 LP VDD VSS
XA SN SP OUTP OUTN
+ VCM IB LP VDD VSS ota
XBP OUTP TP C0 C1 C2 C3 C4 C5 C6 VSS capbank
XRSP TP SP VSS rppd w=1.885u l=1.075u   ; 185 Ohm
XRBP TP BP VSS rppd w=4.66u l=1.075u
XSBP BP LPB SP VSS sg13_lv_nmos w=320u l=0.13u ng=64 as=60.8p ad=60.8p ps=369u pd=369u
.ends integrator

.subckt other A B
XA A B ota
.ends other

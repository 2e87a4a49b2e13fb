* integrator whose OTA line is missing
.subckt integrator SP SN OUTP OUTN VCM IB C0 C1 C2 C3 C4 C5 C6 LP VDD VSS
XBP OUTP TP C0 C1 C2 C3 C4 C5 C6 VSS capbank
XBN OUTN TN C0 C1 C2 C3 C4 C5 C6 VSS capbank
XRSP TP SP VSS rppd w=1.885u l=1.075u
XRSN TN SN VSS rppd w=1.885u l=1.075u
.ends integrator

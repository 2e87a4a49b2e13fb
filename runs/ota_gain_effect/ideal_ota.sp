* stand-in OTA for the run: differential gain 1e5, output common mode at VCM
.subckt ota INP INN OUTP OUTN VCM IB VDD VSS
EP OUTP VCM INP INN 5e4
EN OUTN VCM INN INP 5e4
RIB IB VDD 1Meg
.ends ota

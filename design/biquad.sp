* biquad: fully differential Tow-Thomas section, unity DC gain
.subckt biquad INP INN OUTP OUTN VCM IB1 IB2 F0 F1 F2 F3 F4 F5 C0 C1 C2 C3 C4 C5 C6 LP VDD VSS q=0.541

* lossy integrator: input, damping and crossed feedback
XRIP INP INP S1P F0 F1 F2 F3 F4 F5 VDD VSS rarray scale=1
XRIN INN INN S1N F0 F1 F2 F3 F4 F5 VDD VSS rarray scale=1
XRQP O1P O1P S1P F0 F1 F2 F3 F4 F5 VDD VSS rarray scale={q}
XRQN O1N O1N S1N F0 F1 F2 F3 F4 F5 VDD VSS rarray scale={q}
XRFP OUTN OUTN S1P F0 F1 F2 F3 F4 F5 VDD VSS rarray scale=1
XRFN OUTP OUTP S1N F0 F1 F2 F3 F4 F5 VDD VSS rarray scale=1
XI1 S1P S1N O1P O1N VCM IB1 C0 C1 C2 C3 C4 C5 C6 LP VDD VSS integrator

* second integrator
XR2P O1P O1P S2P F0 F1 F2 F3 F4 F5 VDD VSS rarray scale=1
XR2N O1N O1N S2N F0 F1 F2 F3 F4 F5 VDD VSS rarray scale=1
XI2 S2P S2N OUTP OUTN VCM IB2 C0 C1 C2 C3 C4 C5 C6 LP VDD VSS integrator
.ends biquad

* filter: 4th-order Butterworth, low-Q section first
.subckt filter INP INN OUTP OUTN VCM IB1 IB2 IB3 IB4 F0 F1 F2 F3 F4 F5 C0 C1 C2 C3 C4 C5 C6 VDD VSS
XB1 INP INN MP MN VCM IB1 IB2 F0 F1 F2 F3 F4 F5 C0 C1 C2 C3 C4 C5 C6 VDD VSS biquad q=0.541
XB2 MP MN OUTP OUTN VCM IB3 IB4 F0 F1 F2 F3 F4 F5 C0 C1 C2 C3 C4 C5 C6 VDD VSS biquad q=1.307
.ends filter

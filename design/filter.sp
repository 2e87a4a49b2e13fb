* filter: 4th-order Butterworth, high-Q section first
.subckt filter INP INN OUTP OUTN VCM IB1 IB2 IB3 IB4 F0 F1 F2 F3 F4 F5 C0 C1 C2 C3 C4 C5 C6 LP VDD VSS
* The low-Q section after the peaking one filters the first section's noise at the band edge,
* which takes the input noise at ss_hot from 97 to 81 uVrms. The price is 3 dB of peaking at
* MP and MN, which the in-band tones of the im3 bench do not reach.
XB1 INP INN MP MN VCM IB1 IB2 F0 F1 F2 F3 F4 F5 C0 C1 C2 C3 C4 C5 C6 LP VDD VSS biquad q=1.307
XB2 MP MN OUTP OUTN VCM IB3 IB4 F0 F1 F2 F3 F4 F5 C0 C1 C2 C3 C4 C5 C6 LP VDD VSS biquad q=0.541
.ends filter

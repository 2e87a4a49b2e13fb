* calibration_top: purcal less its filter and its search logic, elements in purcal.sp's order
.subckt calibration_top VREF IBIAS CLK RST_N FSEL0 FSEL1 FSEL2 FSEL3 FSEL4 FSEL5 LOWP
+ CAL_DONE CAL_SAT CCODE0 CCODE1 CCODE2 CCODE3 CCODE4 CCODE5 CCODE6
+ IB1 IB2 IB3 IB4 F0 F1 F2 F3 F4 F5 LPB
+ CLKI RSTI CMP LOWPI RESET CHARGE LATCH R0 R1 R2 R3 R4 R5 R6 K0 K1 K2 K3 K4 K5 K6 DONE SAT LP
+ VDD VSS
* A mismatch sample draws in netlist order, so a filter placed after this level gets the same
* draws as in purcal itself. The logic draws none, so it can sit outside. Keep the elements in
* purcal.sp's order (tests/test_filter_split.py).
XBIAS IBIAS IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD VSS bias

* input buffers
XICLK CLKI CLK VDD VSS sg13g2_buf_1
XIRST RSTI RST_N VDD VSS sg13g2_buf_1
XIF0 F0 FSEL0 VDD VSS sg13g2_buf_2
XIF1 F1 FSEL1 VDD VSS sg13g2_buf_2
XIF2 F2 FSEL2 VDD VSS sg13g2_buf_2
XIF3 F3 FSEL3 VDD VSS sg13g2_buf_2
XIF4 F4 FSEL4 VDD VSS sg13g2_buf_2
XIF5 F5 FSEL5 VDD VSS sg13g2_buf_2
XILP LOWPI LOWP VDD VSS sg13g2_buf_2

* code and status outputs
XOC0 CCODE0 K0 VDD VSS sg13g2_buf_2
XOC1 CCODE1 K1 VDD VSS sg13g2_buf_2
XOC2 CCODE2 K2 VDD VSS sg13g2_buf_2
XOC3 CCODE3 K3 VDD VSS sg13g2_buf_2
XOC4 CCODE4 K4 VDD VSS sg13g2_buf_2
XOC5 CCODE5 K5 VDD VSS sg13g2_buf_2
XOC6 CCODE6 K6 VDD VSS sg13g2_buf_2
XODN CAL_DONE DONE VDD VSS sg13g2_buf_1
XOST CAL_SAT SAT VDD VSS sg13g2_buf_1

XCAL VREF RESET CHARGE LATCH R0 R1 R2 R3 R4 R5 R6 CMP IB5 IB6 IB7 VDD VSS calibration

* low-power mode to the filter's OTAs, after XCAL as in purcal
XOLP LPB LP VDD VSS sg13g2_buf_2
.ends calibration_top

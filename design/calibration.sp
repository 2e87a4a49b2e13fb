* calibration: replica branch and capbank, error amplifier, mirror, comparator
.subckt calibration VREF RESET CHARGE LATCH R0 R1 R2 R3 R4 R5 R6 CMP IBEA IBCMP IBMIR VDD VSS

* switch drivers
XDRST RSTD RESET VDD VSS sg13g2_buf_1
XDCHG CHG CHARGE VDD VSS sg13g2_buf_1
XDCHB CHGB CHARGE VDD VSS sg13g2_inv_1
XDLAT LAT LATCH VDD VSS sg13g2_buf_1
XDR0 RB0 R0 VDD VSS sg13g2_buf_1
XDR1 RB1 R1 VDD VSS sg13g2_buf_1
XDR2 RB2 R2 VDD VSS sg13g2_buf_1
XDR3 RB3 R3 VDD VSS sg13g2_buf_1
XDR4 RB4 R4 VDD VSS sg13g2_buf_1
XDR5 RB5 R5 VDD VSS sg13g2_buf_1
XDR6 RB6 R6 VDD VSS sg13g2_buf_1

* current reference: VREF across a fixed rarray branch
XEA BRANCH VREF GATE IBEA VDD VSS afc_ea
XMIR GATE BRANCH REP CHG CHGB IBMIR VDD VSS afc_mirror
XRR VSS BRANCH BRANCH VSS VSS VSS VSS VSS VSS VDD VSS rarray scale=1   ; idle branches across BRANCH, so their off switches see no voltage

* replica capacitor, charged from the switch side
XRC VSS REP RB0 RB1 RB2 RB3 RB4 RB5 RB6 VSS capbank
XMRST REP RSTD VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u   ; 145 Ohm at ss_cold, ten time constants of 23 pF in the half period before the code changes

* decision against the branch voltage itself, so the error amplifier's offset and finite gain cancel
XCMP REP BRANCH LAT CMP IBCMP VDD VSS afc_cmp

* wiring
CPARREP REP VSS 50f
CPARBR BRANCH VSS 30f
.ends calibration

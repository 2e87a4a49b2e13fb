* calibration: replica branch and capbank, error amplifier, mirror, comparator
.subckt calibration VREF RESET CHARGE LATCH R0 R1 R2 R3 R4 R5 R6 CMP IBEA IBCMP IBMIR VDD VSS

* switch drivers
XDALO ALLLO R0 R1 R2 R3 VDD VSS sg13g2_and4_1
XDAHI ALLHI R4 R5 R6 VDD VSS sg13g2_and3_1
XDPRE PRB RESET ALLLO ALLHI VDD VSS sg13g2_nand3_1
XDRST RSTD RESET PRB VDD VSS sg13g2_and2_1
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
XDN0 RN0 R0 VDD VSS sg13g2_inv_1
XDN1 RN1 R1 VDD VSS sg13g2_inv_1
XDN2 RN2 R2 VDD VSS sg13g2_inv_1
XDN3 RN3 R3 VDD VSS sg13g2_inv_1
XDN4 RN4 R4 VDD VSS sg13g2_inv_1
XDN5 RN5 R5 VDD VSS sg13g2_inv_1
XDN6 RN6 R6 VDD VSS sg13g2_inv_1

* current reference: VREF across a fixed rarray branch
XEA BRANCH VREF GATE IBEA VDD VSS afc_ea
XMIR GATE BRANCH SENSE REP CHG CHGB IBMIR VDD VSS afc_mirror
XRR VSS BRANCH BRANCH VSS VSS VSS VSS VSS VSS VDD VSS rarray scale=1   ; idle branches across BRANCH, so their off switches see no voltage

* sense branch: the mirror's sense copy into an equal resistor, the comparator's reference
XRS VSS SENSE SENSE VSS VSS VSS VSS VSS VSS VDD VSS rarray scale=1     ; as the replica branch
XCSN SENSE VSS cap_cmim w=51.5u l=51.5u                               ; 4 pF against the latch's kickback

* replica capacitor, charged from the switch side
XRC VSS REP RB0 RB1 RB2 RB3 RB4 RB5 RB6 VSS capbank

* channel dummies
* An on switch adds its channel and drain junction to the replica node, which the filter's
* virtual ground never charges, so the replica grew by 2.8 fF a unit with the code. Each bit has
* a shorted NMOS, on while its switch is off, 1.65 times the switch's width so that its channel
* also stands for the junction. The node then holds within 26 fF over the codes (extracted array).
XMD0 REP RN0 REP VSS sg13_lv_nmos w=3.3u l=0.13u as=0.957p ad=0.957p ps=7.18u pd=7.18u              ; bit 0
XMD1 REP RN1 REP VSS sg13_lv_nmos w=6.6u l=0.13u as=1.91p ad=1.91p ps=13.8u pd=13.8u                ; bit 1
XMD2 REP RN2 REP VSS sg13_lv_nmos w=13.2u l=0.13u as=3.83p ad=3.83p ps=27u pd=27u                   ; bit 2
XMD3 REP RN3 REP VSS sg13_lv_nmos w=26.4u l=0.13u as=7.66p ad=7.66p ps=53.4u pd=53.4u               ; bit 3
XMD4 REP RN4 REP VSS sg13_lv_nmos w=52.8u l=0.13u ng=2 as=15.3p ad=7.66p ps=107u pd=53.4u           ; bit 4
XMD5 REP RN5 REP VSS sg13_lv_nmos w=105.6u l=0.13u ng=4 as=23p ad=15.3p ps=160u pd=107u             ; bit 5
XMD6 REP RN6 REP VSS sg13_lv_nmos w=211.2u l=0.13u ng=8 as=38.3p ad=30.6p ps=267u pd=214u           ; bit 6

* preset and reset
* In the first half of each reset period every bit is closed and the replica is pulled to VDD,
* so the units that the trial code then leaves off keep their switch-side plates near VDD - VTN. An
* off unit left at VSS leaked 3.9 % of the charge out of the replica at code 0 at ff_hot, and
* now a shorter leak flows the other way near the start of the ramp. The reset then holds the
* replica at VSS from the code change to the charge. A trial of code 127 is never reset and
* reads as kept, which is right at the rail, where CAL_SAT rises.
XMPRE REP PRB VDD VDD sg13_lv_pmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.6u pd=20.6u       ; about 1 mA, 24 pF to VDD in 20 ns
XMRST REP RSTD VSS VSS sg13_lv_nmos w=5u l=0.13u as=1.45p ad=1.45p ps=10.58u pd=10.58u   ; 145 Ohm at ss_cold, ten time constants of 24 pF in the half period from the code change to the charge

* Decision against the sense branch, I x R from the same gate as the charge, so the error
* amplifier's offset and finite gain cancel. The comparator's input charge lands on SENSE, which
* settles through its own resistor and never reaches the error amplifier's loop. When the latch
* fires, its input pair pulls both preamplifier outputs down by about 240 mV, and the preamplifier
* couples that onto both inputs. The replica holds on 24 pF, while SENSE alone fell 5.4 mV and the
* threshold moved to +1.6 mV. XCSN brings that to +0.26 mV (runs/residual/latch, tt).
XCMP REP SENSE LAT CMP IBCMP VDD VSS afc_cmp

* wiring
CPARREP REP VSS 50f
CPARBR BRANCH VSS 30f
CPARSN SENSE VSS 30f
.ends calibration

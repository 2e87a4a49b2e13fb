* afc_cmp with 0.5 pF on the preamplifier outputs, a trial copy of cells/afc_cmp.sp
.subckt afc_cmp INP INN CLK OUT IB VDD VSS
* OUT goes high after a CLK pulse when INP is above INN, and holds while CLK is low.

* preamplifier tail
XMB IB IB VDD VDD sg13_lv_pmos w=8u l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u          ; 10 uA diode
XMT TAIL IB VDD VDD sg13_lv_pmos w=8u l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u         ; 10 uA tail

* preamplifier, diode loads
XMP1 PN INP TAIL TAIL sg13_lv_pmos w=24u l=1.5u ng=2 as=3.48p ad=3.48p ps=28.6u pd=28.6u  ; weak inversion, 36 um2 for offset
XMP2 PP INN TAIL TAIL sg13_lv_pmos w=24u l=1.5u ng=2 as=3.48p ad=3.48p ps=28.6u pd=28.6u
XMN1 PN PN VSS VSS sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u          ; strong inversion, gain about 4, latch inputs near 0.55 V
XMN2 PP PP VSS VSS sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* latch kick filter
* The StrongARM input pair takes its channel charge from PN and PP when CLK rises. That kicked
* both down by 240 mV, and the preamplifier's input pair passed the kick to the resistive sense
* input. With 0.5 pF on each the kick is 52 mV.
XCN PN VSS cap_cmim w=18u l=18u
XCP PP VSS cap_cmim w=18u l=18u

* StrongARM latch
XMT2 S CLK VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u       ; tail switch
XMI1 DN PN S VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=2.32p ad=2.32p ps=18.6u pd=18.6u   ; 8 um2, took the input offset sigma from 2.7 to 1.5 mV (runs/residual, tt)
XMI2 DP PP S VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=2.32p ad=2.32p ps=18.6u pd=18.6u
XMX1 ON OP DN VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMX2 OP ON DP VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMX3 ON OP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMX4 OP ON VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR1 ON CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; precharge
XMR2 OP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMR3 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMR4 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* equal loads on both latch outputs
XMQ1 OPB OP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.78u pd=1.78u
XMQ2 OPB OP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u
XMQ3 ONB ON VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.78u pd=1.78u
XMQ4 ONB ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u

* SR latch of two NOR gates, set by OPB and reset by ONB
XMA1 A ONB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMA2 OUT QB A VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMA3 OUT ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMA4 OUT QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMB1 B OPB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMB2 QB OUT B VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMB3 QB OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
XMB4 QB OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
.ends afc_cmp

* afc_cmp: PMOS-input preamplifier, StrongARM latch and SR latch
.subckt afc_cmp INP INN CLK OUT IB VDD VSS
* OUT goes high after a CLK pulse when INP is above INN, and holds while CLK is low.
* Input-referred offset at tt, one sigma, 30 mismatch samples (res_comparator, runs/residual):
* 0.99 mV in all. With mismatch on one group alone, the preamplifier gives 0.56 mV, the latch
* pair 0.43 mV, the cross-coupled pair 0.44 mV and the precharge and inverters 0.06 mV.

* preamplifier tail
XMB IB IB VDD VDD sg13_lv_pmos w=8u l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u             ; 10 uA diode
XMT TAIL IB VDD VDD sg13_lv_pmos w=8u l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u           ; 10 uA tail

* preamplifier, diode loads
* The input pair and the loads' W/L stay as they were, because they set the capacitance on
* REP. The pair pulls REP's side of the loads up when REP is far below SENSE, and a load that
* lets that side rise further puts the pair in triode (runs/residual/latch/rload.patch).
XMP1 PN INP TAIL TAIL sg13_lv_pmos w=24u l=1.5u ng=2 as=3.48p ad=3.48p ps=28.6u pd=28.6u ; 36 um2, 0.52 mV by the kit, sets C on REP
XMP2 PP INN TAIL TAIL sg13_lv_pmos w=24u l=1.5u ng=2 as=3.48p ad=3.48p ps=28.6u pd=28.6u ; as XMP1
XMN1 PN PN VSS VSS sg13_lv_nmos w=3u l=12u as=0.87p ad=0.87p ps=6.58u pd=6.58u           ; 36 um2 at the old W/L, pair sigma 0.92 mV (2.8 at 4 um2)
XMN2 PP PP VSS VSS sg13_lv_nmos w=3u l=12u as=0.87p ad=0.87p ps=6.58u pd=6.58u           ; as XMN1

* StrongARM latch
XMT2 S CLK VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u         ; tail switch
XMI1 DN PN S VSS sg13_lv_nmos w=32u l=1u ng=4 as=7.04p ad=4.8p ps=34.4u pd=33.2u         ; 32 um2, pair sigma 0.98 mV (1.95 at 8 um2)
XMI2 DP PP S VSS sg13_lv_nmos w=32u l=1u ng=4 as=7.04p ad=4.8p ps=34.4u pd=33.2u         ; as XMI1
XMX1 ON OP DN VSS sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u             ; 4 um2, pair sigma 2.8 mV (15 at 0.13 um2)
XMX2 OP ON DP VSS sg13_lv_nmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u             ; as XMX1
XMX3 ON OP VDD VDD sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.6u pd=16.6u            ; 8 um2, pair sigma 1.1 mV (6.1 at 0.26 um2)
XMX4 OP ON VDD VDD sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.6u pd=16.6u            ; as XMX3
XMR1 ON CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; precharge
XMR2 OP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; precharge
XMR3 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; precharge
XMR4 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; precharge

* equal loads on both latch outputs
XMQ1 OPB OP VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.78u pd=1.78u      ; set drive
XMQ2 OPB OP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u      ; set drive
XMQ3 ONB ON VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.78u pd=1.78u      ; reset drive
XMQ4 ONB ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.18u pd=1.18u      ; reset drive

* SR latch of two NOR gates, set by OPB and reset by ONB
* QB's pull-up and OUT's pull-down are twice as wide as their mirror images. A symmetric pair
* sat at its balanced point in the operating point, OUT near VDD/2 until the first latch.
XMA1 A ONB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         ; reset
XMA2 OUT QB A VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u          ; hold
XMA3 OUT ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u     ; reset
XMA4 OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; hold, skewed toward OUT low
XMB1 B OPB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         ; set
XMB2 QB OUT B VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u          ; hold, skewed toward OUT low
XMB3 QB OPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u      ; set
XMB4 QB OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u      ; hold
.ends afc_cmp

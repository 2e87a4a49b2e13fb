* ota: fully differential two-stage Miller OTA with resistive CMFB, SG13G2

.subckt ota INP INN OUTP OUTN VCM IB VDD VSS

* bias reference, 10 uA sunk at IB
XB0 IB IB VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=3.04p ad=3.04p ps=17.5u pd=17.5u  ; 10 uA, gm/ID 13, keeps IB near VDD - 0.55 V
XB1 cg IB VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=3.04p ad=3.04p ps=17.5u pd=17.5u  ; 10 uA into the cascode bias
XRC cg nc VSS rppd w=1u l=70u  ; 18 kOhm, about 0.16 V across the load under the cascode
XNC nc nc VSS VSS sg13_lv_nmos w=2.5u l=0.5u as=0.73p ad=0.73p ps=5.6u pd=5.6u  ; replica of XM5 at 4 uA/um
XN1 pb nc VSS VSS sg13_lv_nmos w=2.5u l=0.5u as=0.73p ad=0.73p ps=5.6u pd=5.6u  ; 10 uA into the output source reference
XB2 pb pb VDD VDD sg13_lv_pmos w=2.5u l=0.5u as=0.73p ad=0.73p ps=5.6u pd=5.6u  ; one finger of XM4

* input pair and tail
XT tail IB VDD VDD sg13_lv_pmos w=480u l=1u ng=60 as=91.2p ad=91.2p ps=525.6u pd=525.6u  ; 300 uA, gm/ID 13, VSD,sat 0.15 V at ss_cold
XM1P d1p INP tail tail sg13_lv_pmos w=480u l=1u ng=24 as=91.2p ad=91.2p ps=500.5u pd=500.5u  ; 150 uA, gm/ID 16 at tt, W for white noise, L for 1/f
XM1N d1n INN tail tail sg13_lv_pmos w=480u l=1u ng=24 as=91.2p ad=91.2p ps=500.5u pd=500.5u  ; as XM1P

* cascoded first-stage loads
XM3P xp cmb VSS VSS sg13_lv_nmos w=20u l=1u ng=8 as=3.8p ad=3.8p ps=23.0u pd=23.0u  ; 160 uA, gm/ID 8 to keep its noise below the pair's
XM3N xn cmb VSS VSS sg13_lv_nmos w=20u l=1u ng=8 as=3.8p ad=3.8p ps=23.0u pd=23.0u  ; as XM3P
XM5P d1p cg xp VSS sg13_lv_nmos w=40u l=0.5u ng=16 as=7.6p ad=7.6p ps=46.1u pd=46.1u  ; cascode, gm/ID 13, raises the load's output resistance
XM5N d1n cg xn VSS sg13_lv_nmos w=40u l=0.5u ng=16 as=7.6p ad=7.6p ps=46.1u pd=46.1u  ; as XM5P

* output stage
XM2P OUTP d1p VSS VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=7.6p ad=7.6p ps=42.2u pd=42.2u  ; 400 uA, gm/ID 10, VGS kept high enough for the cascode
XM2N OUTN d1n VSS VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=7.6p ad=7.6p ps=42.2u pd=42.2u  ; as XM2P
XM4P OUTP pb VDD VDD sg13_lv_pmos w=85u l=0.5u ng=34 as=16.2p ad=16.2p ps=99.2u pd=99.2u  ; 400 uA, gm/ID 8
XM4N OUTN pb VDD VDD sg13_lv_pmos w=85u l=0.5u ng=34 as=16.2p ad=16.2p ps=99.2u pd=99.2u  ; as XM4P

* Miller compensation
XRZP d1p zp VSS rppd w=2u l=6.2u  ; nulling resistor, zero near the output pole
XRZN d1n zn VSS rppd w=2u l=6.2u
XCCP zp OUTP cap_cmim w=34.6u l=34.6u  ; 1.8 pF, loop crossover above 100 MHz at ff_hot
XCCN zn OUTN cap_cmim w=34.6u l=34.6u

* common-mode sense
XRSP OUTP cmo VSS rppd w=1u l=154u  ; 40 kOhm
XRSN OUTN cmo VSS rppd w=1u l=154u
XCSP OUTP cmo cap_cmim w=14u l=14u  ; 0.3 pF, bypasses the sense resistors above the CM crossover
XCSN OUTN cmo cap_cmim w=14u l=14u

* CMFB amplifier
* The VCM side feeds the first-stage outputs directly, so a CMFB stuck at high output common
* mode both turns the loads off and pulls the first-stage outputs up, and the OTA cannot latch.
XTC1 sc1 IB VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=6.1p ad=6.1p ps=35.0u pd=35.0u  ; 20 uA
XTC2 sc2 IB VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=6.1p ad=6.1p ps=35.0u pd=35.0u  ; 20 uA
XRD sc1 sc2 VDD rppd w=1u l=77u  ; 20 kOhm degeneration, sets the CM loop gain
XMC1 cmb cmo sc1 sc1 sg13_lv_pmos w=60u l=1u ng=4 as=11.4p ad=11.4p ps=63.5u pd=63.5u  ; 20 uA, gm/ID 17
XMC2P d1p VCM sc2 sc2 sg13_lv_pmos w=30u l=1u ng=2 as=5.7p ad=5.7p ps=31.5u pd=31.5u  ; 10 uA into each first-stage output
XMC2N d1n VCM sc2 sc2 sg13_lv_pmos w=30u l=1u ng=2 as=5.7p ad=5.7p ps=31.5u pd=31.5u
XMC5 cmb cg xc VSS sg13_lv_nmos w=5u l=0.5u ng=2 as=1.0p ad=1.0p ps=6.5u pd=6.5u  ; cascode replica so XMC3 sees the load's VDS
XMC3 xc cmb VSS VSS sg13_lv_nmos w=2.5u l=1u as=0.73p ad=0.73p ps=5.6u pd=5.6u  ; 1/8 of XM3P

* wiring
Cp1 d1p VSS 20f  ; cparasitic wiring
Cp2 d1n VSS 20f  ; cparasitic wiring
Cp3 OUTP VSS 30f  ; cparasitic wiring
Cp4 OUTN VSS 30f  ; cparasitic wiring

.ends ota

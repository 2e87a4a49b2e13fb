* ota: fully differential two-stage Miller OTA with resistive CMFB, SG13G2

.subckt ota INP INN OUTP OUTN VCM IB LP VDD VSS

* bias reference, 10 uA sunk at IB
XB0 IB IB VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=3.04p ad=3.04p ps=17.5u pd=17.5u  ; 10 uA, gm/ID 13, keeps IB near VDD - 0.55 V
XB1 cg IB VDD VDD sg13_lv_pmos w=8u l=1u as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 5 uA into the cascode bias in low power, where XM2's lower VGS takes d1p down
XB1L cg gl VDD VDD sg13_lv_pmos w=8u l=1u as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 10 uA in full power
XRC cg nc VSS rppd w=1u l=70u  ; 18 kOhm, about 0.16 V across the load under the cascode
XNC nc nc VSS VSS sg13_lv_nmos w=2.5u l=0.5u as=0.73p ad=0.73p ps=5.6u pd=5.6u  ; replica of XM5 at 4 uA/um

* low-power switches
* The full-power fingers of the current sources share gate gl, which a transmission gate joins
* to IB in full power and XSGU pulls to VDD in low power. Every finger keeps XB0's 8 um, since
* narrower fingers moved the full-power crossover by 2.5 % through the CMFB currents.
XIP lpb LP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; LP inverted for the switches
XIN lpb LP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSGP gl LP IB VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; no DC current, Ron only slows the mode change
XSGN gl lpb IB VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSGU gl lpb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; full-power fingers off in low power

* input pair and tail
* The low-power tail is 15 fingers, not 19, so that one CMFB finger a side still balances
* XM3P/XMC3 = 8 (37.5 + 2.5 uA).
XT tail IB VDD VDD sg13_lv_pmos w=120u l=1u ng=15 as=22.8p ad=22.8p ps=131u pd=131u  ; 75 uA, the low-power tail
XTL tail gl VDD VDD sg13_lv_pmos w=480u l=1u ng=60 as=91.2p ad=91.2p ps=526u pd=526u  ; 375 uA in all in full power, gm/ID 13, VSD,sat 0.15 V at ss_cold
XM1P d1p INP tail tail sg13_lv_pmos w=480u l=1u ng=24 as=91.2p ad=91.2p ps=500.5u pd=500.5u  ; 188 uA, gm/ID 16 at tt, W for white noise, not wider because its Cgs loads the summing node
XM1N d1n INN tail tail sg13_lv_pmos w=480u l=1u ng=24 as=91.2p ad=91.2p ps=500.5u pd=500.5u  ; as XM1P

* cascoded first-stage loads
XM3P xp cmb VSS VSS sg13_lv_nmos w=20u l=1u ng=8 as=3.8p ad=3.8p ps=23.0u pd=23.0u  ; 200 uA, gm/ID 6 to keep its noise below the pair's
XM3N xn cmb VSS VSS sg13_lv_nmos w=20u l=1u ng=8 as=3.8p ad=3.8p ps=23.0u pd=23.0u  ; as XM3P
XM5P d1p cg xp VSS sg13_lv_nmos w=50u l=0.5u ng=20 as=9.5p ad=9.5p ps=57.6u pd=57.6u  ; cascode at XNC's 4 uA/um, raises the load's output resistance
XM5N d1n cg xn VSS sg13_lv_nmos w=50u l=0.5u ng=20 as=9.5p ad=9.5p ps=57.6u pd=57.6u  ; as XM5P

* output stage
XM2P OUTP d1p VSS VSS sg13_lv_nmos w=36u l=0.5u ng=4 as=6.84p ad=6.84p ps=38u pd=38u  ; 360 uA, gm/ID 10, VGS kept high enough for the cascode
XM2N OUTN d1n VSS VSS sg13_lv_nmos w=36u l=0.5u ng=4 as=6.84p ad=6.84p ps=38u pd=38u  ; as XM2P
* The output sources mirror XB0 directly, finger for finger at L = 1 um, and carry 360 to
* 370 uA at every corner. Fed through a chain of L = 0.5 um mirrors their current ran from
* 297 uA at ss_cold to 401 uA at ff_cold, and gm2 and the loop crossover with it.
XM4P OUTP IB VDD VDD sg13_lv_pmos w=144u l=1u ng=18 as=27.4p ad=27.4p ps=158u pd=158u  ; 90 uA, the low-power source
XM4N OUTN IB VDD VDD sg13_lv_pmos w=144u l=1u ng=18 as=27.4p ad=27.4p ps=158u pd=158u  ; as XM4P
XM4LP OUTP gl VDD VDD sg13_lv_pmos w=424u l=1u ng=53 as=80.6p ad=80.6p ps=464u pd=464u  ; 355 uA in all in full power, 71 fingers of XB0's 8 um, gm/ID 14, VSD,sat 0.18 V at ff_hot
XM4LN OUTN gl VDD VDD sg13_lv_pmos w=424u l=1u ng=53 as=80.6p ad=80.6p ps=464u pd=464u  ; as XM4LP

* Miller compensation
* The zero sits below the loop crossover, so the crossover follows gm1 x gm2 x Rz. An rppd
* moves with the resistor corner, and with high passives at -40 C it took the crossover to
* 200 MHz, so each nulling resistor is a triode NMOS alone. Its gate sits one diode (XNZ1)
* above a replica of XM2's gate (XNZ2), so it falls with temperature where gm rises. This
* holds the crossover between about 80 and 130 MHz at every corner.
XBZ gz IB VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=3.04p ad=3.04p ps=17.5u pd=17.5u  ; 10 uA
XNZ1 gz gz sz VSS sg13_lv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.6u pd=10.6u  ; 2 uA/um, weak inversion keeps gz 0.1 V below VDD at ss_cold
XNZ2 sz sz VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u  ; XM2's 10 uA/um, so sz follows d1p and d1n
* In low power XNZ1L and XNZ2L widen the diodes four times, so that gz and sz follow XM2 at a
* quarter of its current density.
XNZ1L gz gz nz1 VSS sg13_lv_nmos w=15u l=0.5u ng=3 as=2.85p ad=2.85p ps=17.3u pd=17.3u  ; XNZ1 at a quarter of its density
XSZ1 nz1 LP sz VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; closed in low power
XNZ2L sz sz nz2 VSS sg13_lv_nmos w=3u l=0.5u as=0.87p ad=0.87p ps=6.58u pd=6.58u  ; XNZ2 at XM2's low-power density
XSZ2 nz2 LP VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; closed in low power
XRZP d1p gz zp VSS sg13_lv_nmos w=15u l=0.5u as=4.35p ad=4.35p ps=30.6u pd=30.6u  ; 960 Ohm at tt, x0.78 at ff_cold, x1.34 at ss_hot
XRZN d1n gz zn VSS sg13_lv_nmos w=15u l=0.5u as=4.35p ad=4.35p ps=30.6u pd=30.6u
XCCP zp OUTP cap_cmim w=50u l=50u  ; 3.75 pF, sets the zero below the output pole
XCCN zn OUTN cap_cmim w=50u l=50u

* common-mode sense
XRSP OUTP cmo VSS rppd w=1u l=154u  ; 40 kOhm
XRSN OUTN cmo VSS rppd w=1u l=154u
XCSP OUTP cmo cap_cmim w=14u l=14u  ; 0.3 pF, bypasses the sense resistors above the CM crossover
XCSN OUTN cmo cap_cmim w=14u l=14u

* CMFB amplifier
* The VCM side feeds the first-stage outputs directly, so a CMFB stuck at high output common
* mode both turns the loads off and pulls the first-stage outputs up, and the OTA cannot latch.
XTC1 sc1 IB VDD VDD sg13_lv_pmos w=8u l=1u as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 5 uA, the low-power finger
XTC1L sc1 gl VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=6.08p ad=6.08p ps=35u pd=35u  ; 25 uA in all in full power, so XM3P/XMC3 = 8 balances 188 + 12.5 uA
XTC2 sc2 IB VDD VDD sg13_lv_pmos w=8u l=1u as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 5 uA, the low-power finger
XTC2L sc2 gl VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=6.08p ad=6.08p ps=35u pd=35u  ; 25 uA in all in full power
XRD sc1 sc2 VDD rppd w=1u l=77u  ; 20 kOhm degeneration, sets the CM loop gain
XMC1 cmb cmo sc1 sc1 sg13_lv_pmos w=60u l=1u ng=4 as=11.4p ad=11.4p ps=63.5u pd=63.5u  ; 25 uA, gm/ID 15
XMC2P d1p VCM sc2 sc2 sg13_lv_pmos w=30u l=1u ng=2 as=5.7p ad=5.7p ps=31.5u pd=31.5u  ; 12.5 uA into each first-stage output
XMC2N d1n VCM sc2 sc2 sg13_lv_pmos w=30u l=1u ng=2 as=5.7p ad=5.7p ps=31.5u pd=31.5u
XMC5 cmr cg xc VSS sg13_lv_nmos w=6.25u l=0.5u ng=2 as=1.25p ad=1.25p ps=8.1u pd=8.1u  ; cascode replica at XM5P's 4 uA/um so XMC3 sees the load's VDS
XRCR cmb cmr VSS rppd w=1u l=15.4u  ; 4 kOhm, drops XMC5's drain to about the first-stage outputs so both cascodes see one VDS
XMC3 xc cmb VSS VSS sg13_lv_nmos w=2.5u l=1u as=0.73p ad=0.73p ps=5.6u pd=5.6u  ; 1/8 of XM3P

* wiring
Cp1 d1p VSS 20f  ; cparasitic wiring
Cp2 d1n VSS 20f  ; cparasitic wiring
Cp3 OUTP VSS 30f  ; cparasitic wiring
Cp4 OUTN VSS 30f  ; cparasitic wiring

.ends ota

* capbank: 7-bit binary cap_cmim array, switches on the virtual-ground side
.subckt capbank TOP VG C0 C1 C2 C3 C4 C5 C6 VSS
* Unit 84.0 fF (7.43 um square MIM with its edge), 127 units, fixed plate 10.19 pF. With the
* integrator's 1.51 pF trim and the drawn wiring the filter's range is 11.9 to 23.4 pF, an RC
* product from 0.68 to 1.34 of nominal. Switch W is 2.0 um per unit at L = 0.13 um, so
* Ron x C of a bit is 0.26 ns at ss_cold (0.32 ns for bit 0, runs/switch_share).
* L = 0.26 um has half the Ron, but five times the off leakage at ff_hot (8.7 against
* 1.7 nA/um). In the replica that leakage drains charge into the off units, and it moved
* the search by seven codes.
* Every MIM has its Metal5 bottom plate on TOP and its top plate (PLUS, first) on the switch
* side. The replica holds TOP at VSS, so the bottom plates' substrate capacitance stays out
* of its charge. Units and dummies are drawn one instance each, as layout/capbank.py places
* them, so each unit takes its own mismatch draw.
* Drawn, each unit's bit line adds about 6 fF to TOP, so the extracted array steps 90.2 fF
* from 11.42 pF (capdnl at tt).

* fixed plate, four pieces around the array
XCF1 VG TOP cap_cmim w=41.15u l=41.15u                            ; 2.546 pF, a quarter of 10.19 pF
XCF2 VG TOP cap_cmim w=41.15u l=41.15u                            ; 2.546 pF, a quarter of 10.19 pF
XCF3 VG TOP cap_cmim w=41.15u l=41.15u                            ; 2.546 pF, a quarter of 10.19 pF
XCF4 VG TOP cap_cmim w=41.15u l=41.15u                            ; 2.546 pF, a quarter of 10.19 pF

* bit 0, 1 unit
XC0_0 N0 TOP cap_cmim w=7.43u l=7.43u                             ; unit, 1 in bit 0
XM0 N0 C0 VG VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um a unit, one finger

* bit 1, 2 units
XC1_0 N1 TOP cap_cmim w=7.43u l=7.43u                             ; unit, 2 in bit 1
XC1_1 N1 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XM1 N1 C1 VG VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 um a unit, one finger

* bit 2, 4 units
XC2_0 N2 TOP cap_cmim w=7.43u l=7.43u                             ; unit, 4 in bit 2
XC2_1 N2 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC2_2 N2 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC2_3 N2 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XM2 N2 C2 VG VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 2 um a unit, 4 um fingers, drains shared

* bit 3, 8 units
XC3_0 N3 TOP cap_cmim w=7.43u l=7.43u                             ; unit, 8 in bit 3
XC3_1 N3 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC3_2 N3 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC3_3 N3 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC3_4 N3 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC3_5 N3 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC3_6 N3 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC3_7 N3 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XM3 N3 C3 VG VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 2 um a unit, 4 um fingers, drains shared

* bit 4, 16 units
XC4_0 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit, 16 in bit 4
XC4_1 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_2 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_3 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_4 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_5 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_6 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_7 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_8 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_9 N4 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC4_10 N4 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC4_11 N4 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC4_12 N4 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC4_13 N4 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC4_14 N4 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC4_15 N4 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XM4 N4 C4 VG VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 2 um a unit, 4 um fingers, drains shared

* bit 5, 32 units
XC5_0 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit, 32 in bit 5
XC5_1 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_2 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_3 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_4 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_5 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_6 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_7 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_8 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_9 N5 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC5_10 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_11 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_12 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_13 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_14 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_15 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_16 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_17 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_18 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_19 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_20 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_21 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_22 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_23 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_24 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_25 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_26 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_27 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_28 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_29 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_30 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC5_31 N5 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XM5 N5 C5 VG VSS sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 2 um a unit, 4 um fingers, drains shared

* bit 6, 64 units
XC6_0 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit, 64 in bit 6
XC6_1 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_2 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_3 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_4 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_5 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_6 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_7 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_8 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_9 N6 TOP cap_cmim w=7.43u l=7.43u                             ; unit
XC6_10 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_11 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_12 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_13 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_14 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_15 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_16 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_17 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_18 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_19 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_20 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_21 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_22 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_23 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_24 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_25 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_26 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_27 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_28 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_29 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_30 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_31 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_32 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_33 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_34 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_35 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_36 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_37 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_38 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_39 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_40 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_41 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_42 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_43 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_44 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_45 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_46 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_47 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_48 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_49 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_50 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_51 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_52 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_53 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_54 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_55 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_56 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_57 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_58 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_59 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_60 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_61 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_62 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XC6_63 N6 TOP cap_cmim w=7.43u l=7.43u                            ; unit
XM6 N6 C6 VG VSS sg13_lv_nmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u ; 2 um a unit, 4 um fingers, drains shared

* dummies, both plates on TOP: 17 in the grid, 52 in the ring
XCD0 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD1 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD2 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD3 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD4 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD5 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD6 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD7 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD8 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD9 TOP TOP cap_cmim w=7.43u l=7.43u                             ; dummy
XCD10 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD11 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD12 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD13 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD14 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD15 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD16 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD17 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD18 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD19 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD20 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD21 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD22 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD23 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD24 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD25 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD26 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD27 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD28 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD29 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD30 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD31 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD32 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD33 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD34 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD35 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD36 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD37 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD38 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD39 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD40 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD41 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD42 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD43 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD44 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD45 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD46 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD47 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD48 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD49 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD50 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD51 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD52 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD53 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD54 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD55 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD56 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD57 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD58 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD59 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD60 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD61 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD62 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD63 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD64 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD65 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD66 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD67 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
XCD68 TOP TOP cap_cmim w=7.43u l=7.43u                            ; dummy
.ends capbank

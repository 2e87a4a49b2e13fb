* capbank: 7-bit binary cap_cmim array, switches on the virtual-ground side
.subckt capbank TOP VG C0 C1 C2 C3 C4 C5 C6 VSS
* Unit 67.2 fF (6.64 um square MIM with its edge), 127 units, fixed plate 12.8 pF less the
* 0.652 pF trim that each integrator adds back. Switch W is 1.6 um per unit at L = 0.13 um, so
* Ron x C is 0.38 ns at ss_cold for every bit.
* L = 0.26 um has half the Ron, but five times the off leakage at ff_hot (8.7 against
* 1.7 nA/um). In the replica that leakage drains charge into the off units, and it moved
* the search by seven codes.

* fixed plate
XCF TOP VG cap_cmim w=89.945u l=89.945u                          ; 12.148 pF

* binary bits
XC0 TOP N0 cap_cmim w=6.64u l=6.64u                              ; 1 unit
XM0 N0 C0 VG VSS sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XC1 TOP N1 cap_cmim w=9.413u l=9.413u                            ; 2 units
XM1 N1 C1 VG VSS sg13_lv_nmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
XC2 TOP N2 cap_cmim w=13.333u l=13.333u                          ; 4 units
XM2 N2 C2 VG VSS sg13_lv_nmos w=6.4u l=0.13u as=1.86p ad=1.86p ps=13.4u pd=13.4u
XC3 TOP N3 cap_cmim w=18.878u l=18.878u                          ; 8 units
XM3 N3 C3 VG VSS sg13_lv_nmos w=12.8u l=0.13u as=3.71p ad=3.71p ps=26.2u pd=26.2u
XC4 TOP N4 cap_cmim w=26.72u l=26.72u                            ; 16 units
XM4 N4 C4 VG VSS sg13_lv_nmos w=25.6u l=0.13u ng=2 as=7.42p ad=3.71p ps=52.4u pd=26.2u   ; 2 fingers, shared drains
XC5 TOP N5 cap_cmim w=37.81u l=37.81u                            ; 32 units
XM5 N5 C5 VG VSS sg13_lv_nmos w=51.2u l=0.13u ng=4 as=11.1p ad=7.42p ps=78.5u pd=52.4u   ; 4 fingers, shared drains
XC6 TOP N6 cap_cmim w=53.493u l=53.493u                          ; 64 units
XM6 N6 C6 VG VSS sg13_lv_nmos w=102.4u l=0.13u ng=8 as=18.6p ad=14.8p ps=131u pd=105u   ; 8 fingers, shared drains
.ends capbank

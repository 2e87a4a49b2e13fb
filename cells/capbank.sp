* capbank: 7-bit binary cap_cmim array, switches on the virtual-ground side
.subckt capbank TOP VG C0 C1 C2 C3 C4 C5 C6 VSS
* Unit 67.2 fF (6.64 um square MIM with its edge), 127 units, fixed plate 12.8 pF less the
* 1.049 pF trim that each integrator adds back. Switch W is 1 um per unit, so Ron x C is
* 0.25 ns at ss_cold for every bit (L = 0.26 um has a lower Ron than 0.13 um here).

* fixed plate
XCF TOP VG cap_cmim w=88.46u l=88.46u                            ; 11.751 pF

* binary bits
XC0 TOP N0 cap_cmim w=6.64u l=6.64u                              ; 1 unit
XM0 N0 C0 VG VSS sg13_lv_nmos w=1u l=0.26u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC1 TOP N1 cap_cmim w=9.413u l=9.413u                            ; 2 units
XM1 N1 C1 VG VSS sg13_lv_nmos w=2u l=0.26u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XC2 TOP N2 cap_cmim w=13.333u l=13.333u                          ; 4 units
XM2 N2 C2 VG VSS sg13_lv_nmos w=4u l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XC3 TOP N3 cap_cmim w=18.878u l=18.878u                          ; 8 units
XM3 N3 C3 VG VSS sg13_lv_nmos w=8u l=0.26u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XC4 TOP N4 cap_cmim w=26.72u l=26.72u                            ; 16 units
XM4 N4 C4 VG VSS sg13_lv_nmos w=16u l=0.26u ng=2 as=2.32p ad=2.32p ps=18.6u pd=17.4u   ; two fingers, shared drain
XC5 TOP N5 cap_cmim w=37.81u l=37.81u                            ; 32 units
XM5 N5 C5 VG VSS sg13_lv_nmos w=32u l=0.26u ng=4 as=6.96p ad=4.64p ps=38.3u pd=33.2u   ; four fingers
XC6 TOP N6 cap_cmim w=53.493u l=53.493u                          ; 64 units
XM6 N6 C6 VG VSS sg13_lv_nmos w=64u l=0.26u ng=8 as=11.6p ad=9.28p ps=70.6u pd=66.3u   ; eight fingers
.ends capbank

* The cells of bench filter
* capbank, extracted by Magic
.subckt capbank TOP VG C0 C1 C2 C3 C4 C5 C6 VSS
X0 TOP TOP cap_cmim l=7.43u w=7.43u
X1 VG C0 n0 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X10 n0 TOP cap_cmim l=7.43u w=7.43u
X2 VG C1 n1 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X11 n1 TOP cap_cmim l=7.43u w=7.43u
X3 VG C2 n2 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=8u l=0.13u pre_layout=0
X12 n2 TOP cap_cmim l=7.43u w=7.43u
X4 VG C3 n3 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=16u l=0.13u pre_layout=0
X13 n3 TOP cap_cmim l=7.43u w=7.43u
X5 VG C4 n4 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=32u l=0.13u pre_layout=0
X14 n4 TOP cap_cmim l=7.43u w=7.43u
X6 VG C5 n5 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=64u l=0.13u pre_layout=0
X15 n5 TOP cap_cmim l=7.43u w=7.43u
X7 VG C6 n6 VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=128u l=0.13u pre_layout=0
X16 n6 TOP cap_cmim l=7.43u w=7.43u
.ends

.subckt ota INP INN OUTP OUTN VCM IB VDD VSS
.ends

* The cells of bench filter
* capbank: 7-bit binary cap_cmim array, switches on the virtual-ground side
.subckt capbank TOP VG C0 C1 C2 C3 C4 C5 C6 VSS
* Drawn, the extracted array steps 90.2 fF from 11.42 pF (capdnl at tt).
XCF1 VG TOP cap_cmim w=41.15u l=41.15u
.ends

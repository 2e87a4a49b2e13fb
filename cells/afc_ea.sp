* afc_ea: five-transistor error amplifier, PMOS input
.subckt afc_ea INP INN OUT IB VDD VSS
* INP takes the replica branch and INN the reference, so OUT rises with the branch voltage
* and turns the PMOS drive down.

* tail from the bias sink
XMB IB IB VDD VDD sg13_lv_pmos w=8u l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u          ; 10 uA diode
XMT TAIL IB VDD VDD sg13_lv_pmos w=8u l=2u as=2.32p ad=2.32p ps=16.6u pd=16.6u         ; 10 uA tail

* input pair, bulk to source
XMP1 X INP TAIL TAIL sg13_lv_pmos w=20u l=4u ng=2 as=2.9p ad=2.9p ps=24.6u pd=24.6u   ; 80 um2 for a 2 mV (3 sigma) offset, W/L 5 lifts the output ceiling
XMP2 OUT INN TAIL TAIL sg13_lv_pmos w=20u l=4u ng=2 as=2.9p ad=2.9p ps=24.6u pd=24.6u

* mirror load
XMN1 X X VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u            ; long L for gain and matching
XMN2 OUT X VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* compensation
* The loop's second pole is the branch node, a few MHz, so the output pole is made dominant.
* The capacitor goes to VDD, the drive devices' source, so supply steps move gate and source alike.
XCC OUT VDD cap_cmim w=81.6u l=81.6u                            ; 10 pF, loop crossover near 1 MHz
.ends afc_ea

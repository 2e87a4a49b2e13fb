* afc_mirror: cascoded PMOS drive, sense copy and charge copy, charge copy steered between replica and dump
.subckt afc_mirror GATE BRANCH SENSE REP CHG CHGB IB VDD VSS
* Drive and copy run at about 0.3 V overdrive at ss_cold, so the drive gate stays low
* enough for the error amplifier at ff_hot.

* cascode bias from the bias sink
XMB IB IB VDD VDD sg13_lv_pmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u        ; weak diode, VSG = drive VSD + cascode VSG

* drive into the replica branch
XMD1 D1 GATE VDD VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u   ; three in series: 14/12 at 11.3 uA, 0.3 V overdrive, 168 um2 for 0.5 % ratio
XMD2 D2 GATE D1 VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u    ; L above 6 um gives false drain charge in the PSP model
XMD3 SD GATE D2 VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u
XMDC BRANCH IB SD VDD sg13_lv_pmos w=18u l=1u ng=2 as=2.61p ad=2.61p ps=21.5u pd=21.5u ; cascode

* sense copy into the comparator's reference branch
* The comparator's input pair draws its channel charge from the node it compares against when
* the replica swings past it. On BRANCH that charge upset the error amplifier's loop, whose
* state then set the next trial's charge current by the last decision (runs/replica_path).
XMS1 S1 GATE VDD VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u   ; equal to the drive and the copy
XMS2 S2 GATE S1 VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u
XMS3 SS GATE S2 VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u
XMSC SENSE IB SS VDD sg13_lv_pmos w=18u l=1u ng=2 as=2.61p ad=2.61p ps=21.5u pd=21.5u ; cascode

* charge copy
XMC1 C1 GATE VDD VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u   ; equal to the drive
XMC2 C2 GATE C1 VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u
XMC3 SC GATE C2 VDD sg13_lv_pmos w=14u l=4u as=4.06p ad=4.06p ps=28.6u pd=28.6u
XMCC X IB SC VDD sg13_lv_pmos w=18u l=1u ng=2 as=2.61p ad=2.61p ps=21.5u pd=21.5u     ; cascode

* steering, replica or dump
* NMOS, so X follows the replica from 0 to 0.4 V. A PMOS switch held X a VSG above it, 0.68 to
* 0.70 V at ss_cold, where the cascode left saturation and the charge copy ran 1.36 to 1.81 %
* below the sense copy over the ramp.
XMSR REP CHG X VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u        ; small, its drain loads the replica
XMSD DUMP CHGB X VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRD DUMP VSS VSS rppd w=2u l=274.68u                                                    ; R0, holds the dump node near the reference
.ends afc_mirror

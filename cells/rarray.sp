* rarray: rppd branch array with NMOS switches at the virtual ground
.subckt rarray A ABIN B S0 S1 S2 S3 S4 S5 VDD VSS scale=1
* scale sets the fixed branch to scale x 35.53 kOhm; the damping positions use their Q
* Branch k has conductance G0 x 12/77 x 2^k, so G(n) = G0 (1 + 12n/77).
* Every switch is sized to its branch's conductance (Ron/R about 1.5 % at ss_cold, L = 0.26 um gives the lowest Ron for its width), so calibration
* against the replica's fixed branch removes Ron with the rest of the RC spread.
* ABIN is the far end of the binary branches. The filter ties it to A. The replica ties it to B,
* because with it at VSS the off switches there leak 7 % of the branch current at ff_hot.
* rppd at w = 2 um gives 129.22 Ohm/um plus 35.1 Ohm of heads (tt), which sets every length
.param lf={(35530*scale - 35.1)/129.224*1u}
.param wf={6.32u/scale}

* fixed branch with its always-on switch
XRF A NF VSS rppd w=2u l={lf}                                    ; 35.53 kOhm x scale, w=2u for matching
XMF NF VDD B VSS sg13_lv_nmos w={wf} l=0.26u as={wf*0.29u} ad={wf*0.29u} ps={2*wf+0.58u} pd={2*wf+0.58u}  ; 1.5 % of R0 at ss_cold

* binary branches, R0 x 77/12 / 2^k
XR0 ABIN N0 VSS rppd w=2u l={(227984*scale - 35.1)/129.224*1u}      ; 228 kOhm x scale
XM0 N0 S0 B VSS sg13_lv_nmos w={0.985u/scale} l=0.26u as={0.985u/scale*0.29u} ad={0.985u/scale*0.29u} ps={2*0.985u/scale+0.58u} pd={2*0.985u/scale+0.58u}
XR1 ABIN N1 VSS rppd w=2u l={(113992*scale - 35.1)/129.224*1u}      ; 114 kOhm x scale
XM1 N1 S1 B VSS sg13_lv_nmos w={1.97u/scale} l=0.26u as={1.97u/scale*0.29u} ad={1.97u/scale*0.29u} ps={2*1.97u/scale+0.58u} pd={2*1.97u/scale+0.58u}
XR2 ABIN N2 VSS rppd w=2u l={(56996*scale - 35.1)/129.224*1u}       ; 57 kOhm x scale
XM2 N2 S2 B VSS sg13_lv_nmos w={3.94u/scale} l=0.26u as={3.94u/scale*0.29u} ad={3.94u/scale*0.29u} ps={2*3.94u/scale+0.58u} pd={2*3.94u/scale+0.58u}
XR3 ABIN N3 VSS rppd w=2u l={(28498*scale - 35.1)/129.224*1u}       ; 28.5 kOhm x scale
XM3 N3 S3 B VSS sg13_lv_nmos w={7.88u/scale} l=0.26u as={7.88u/scale*0.29u} ad={7.88u/scale*0.29u} ps={2*7.88u/scale+0.58u} pd={2*7.88u/scale+0.58u}
XR4 ABIN N4 VSS rppd w=2u l={(14249*scale - 35.1)/129.224*1u}       ; 14.2 kOhm x scale
XM4 N4 S4 B VSS sg13_lv_nmos w={15.76u/scale} l=0.26u as={15.76u/scale*0.29u} ad={15.76u/scale*0.29u} ps={2*15.76u/scale+0.58u} pd={2*15.76u/scale+0.58u}
XR5 ABIN N5 VSS rppd w=2u l={(7125*scale - 35.1)/129.224*1u}        ; 7.1 kOhm x scale
XM5 N5 S5 B VSS sg13_lv_nmos w={31.52u/scale} l=0.26u ng=4 as={31.52u/scale*0.22u} ad={31.52u/scale*0.15u} ps={31.52u/scale+2.4u} pd={31.52u/scale+1.2u}  ; four fingers
.ends rarray

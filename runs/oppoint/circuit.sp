* filter bench circuit at code 42 and cutoff code 44, input at rest
.include ../../benches/filter_supply.sp

* input
VIND vind 0 dc 0 ac 1

.include ../../benches/filter_circuit.sp

* cutoff code 44, code 42 as calibrated at tt
.subckt cutoff_code f0s f1s f2s f3s f4s f5s
VF0 f0s 0 0
VF1 f1s 0 0
VF2 f2s 0 {vdd}
VF3 f3s 0 {vdd}
VF4 f4s 0 0
VF5 f5s 0 {vdd}
.ends cutoff_code
.subckt held_logic reset charge latch done sat r0 r1 r2 r3 r4 r5 r6 k0 k1 k2 k3 k4 k5 k6
VRESET reset 0 {1*vdd}
VCHARGE charge 0 {0*vdd}
VLATCH latch 0 {0*vdd}
VDONE done 0 {1*vdd}
VSAT sat 0 {0*vdd}
VR0 r0 0 {1*vdd}
VR1 r1 0 {1*vdd}
VR2 r2 0 {1*vdd}
VR3 r3 0 {1*vdd}
VR4 r4 0 {1*vdd}
VR5 r5 0 {1*vdd}
VR6 r6 0 {1*vdd}
VK0 k0 0 {0*vdd}
VK1 k1 0 {1*vdd}
VK2 k2 0 {0*vdd}
VK3 k3 0 {1*vdd}
VK4 k4 0 {0*vdd}
VK5 k5 0 {1*vdd}
VK6 k6 0 {0*vdd}
.ends held_logic

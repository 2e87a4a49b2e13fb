* filter bench circuit, operating point by Newton alone, then the last iterate
.include circuit.sp

.control
set num_threads=1
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 1 0 0 0 1u 0
op
.endc

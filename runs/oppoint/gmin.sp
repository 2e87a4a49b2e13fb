* filter bench circuit, operating point by gmin stepping alone, then the last iterate
.include circuit.sp

.control
set num_threads=1
set ngdebug
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 0 1 0 0 1u 0
op
.endc

* filter bench circuit, operating point by optran as in the filter deck
.include circuit.sp

.control
set num_threads=1
set filetype=ascii
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 0 0 0 20n 1.5u 0
op
let p_filter_mw = -i(vddf)*supply*1000
print p_filter_mw
write optran.raw all
.endc

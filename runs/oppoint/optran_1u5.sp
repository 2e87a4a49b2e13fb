* filter bench circuit, operating point by 1.5u of optran, CMP held low
.include circuit.sp
VCMP cmp 0 0

.control
set num_threads=1
set filetype=ascii
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 0 0 0 20n 1.5u 0
op
let p_filter_mw = -i(vddf)*supply*1000
let p_rest_mw = -i(vdd)*supply*1000
print p_filter_mw p_rest_mw
write optran_1u5.raw all
.endc

* filter bench circuit, operating point by Newton and gmin stepping alone, vntol 1 mV, CMP held low
.include circuit.sp
VCMP cmp 0 0

.control
set num_threads=1
set filetype=ascii
option vntol=1e-3
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 1 1 0 0 1u 0
op
let p_filter_mw = -i(vddf)*supply*1000
let p_rest_mw = -i(vdd)*supply*1000
print p_filter_mw p_rest_mw
write gmin_vntol.raw all
.endc

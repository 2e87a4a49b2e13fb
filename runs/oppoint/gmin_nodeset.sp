* filter bench circuit, operating point by Newton and gmin stepping alone, rshunt 1e11, nodeset on CMP
.include circuit.sp
.nodeset v(cmp)=0

.control
set num_threads=1

option rshunt=1e11
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 1 1 0 0 1u 0
op
let p_filter_mw = -i(vddf)*supply*1000
let p_rest_mw = -i(vdd)*supply*1000
print p_filter_mw p_rest_mw
set filetype=ascii
write gmin_nodeset.raw all
.endc

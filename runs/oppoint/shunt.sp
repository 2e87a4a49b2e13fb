* filter bench circuit, operating point by Newton and gmin stepping with rshunt at 400 GOhm
.include circuit.sp
.options rshunt=4e11

.control
set num_threads=1
set filetype=ascii
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 1 1 0 0 1u 0
op
let p_filter_mw = -i(vddf)*supply*1000
print p_filter_mw
write shunt.raw all
.endc

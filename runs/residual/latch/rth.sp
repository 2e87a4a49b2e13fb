* sense branch seen from SENSE: resistance and capacitance
.include cells.inc

VDD vdd 0 {vdd}
ISN 0 sense dc 11.2u ac 1
XRS 0 sense sense 0 0 0 0 0 0 vdd 0 rarray scale=1
CPARSN sense 0 30f

.control
set num_threads=1
op
let rdc = v(sense)/11.2u
print rdc
ac dec 10 1k 10g
let z = mag(v(sense))
meas ac rth find z at=1k
meas ac z100meg find z at=100meg
meas ac z1g find z at=1g
let c1g = 1/(2*pi*1e9*z1g)
print c1g
.endc
.end

* capdnl: capbank capacitance at every code, filter use and replica use, 1 MHz
.csparam supply={vdd}

* TOP driven and VG held at VREF in the filter use; TOP at VSS and VG driven in the replica use
VTOP top 0 dc 0.4 ac 1
VVG vg 0 dc 0.4 ac 0

* bit gates
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0
VB6 b6 0 0

XDUT top vg b0 b1 b2 b3 b4 b5 b6 0 capbank

.control
set wr_singlescale
set wr_vecnames
save i(vvg)
let omega = 2*pi*1e6

* filter use: the current from TOP into the held VG
setplot new
set results = $curplot
let code = vector(128)
let cap = vector(128)
let n = 0
while n < 128
  let bits = n
  let k = 0
  while k < 7
    let level = (bits - 2*floor(bits/2))*supply
    alter vb$&k dc = $&level
    let bits = floor(bits/2)
    let k = k + 1
  end
  ac lin 1 1Meg 1Meg
  let c = imag(i(vvg))/omega
  set point = $curplot
  setplot $results
  let cap[n] = {$point}.c
  destroy $point
  let n = n + 1
end
setplot $results
setscale code
wrdata capdnl_filter.txt cap

* replica use: VG charges the array, whose TOP is at VSS
alter vtop dc = 0
alter vtop ac = 0
alter vvg ac = 1
setplot new
set results = $curplot
let code = vector(3)
let code[1] = 48
let code[2] = 127
let cap = vector(3)
let n = 0
while n < 3
  let bits = code[n]
  let k = 0
  while k < 7
    let level = (bits - 2*floor(bits/2))*supply
    alter vb$&k dc = $&level
    let bits = floor(bits/2)
    let k = k + 1
  end
  ac lin 1 1Meg 1Meg
  let c = -imag(i(vvg))/omega
  set point = $curplot
  setplot $results
  let cap[n] = {$point}.c
  destroy $point
  let n = n + 1
end
setplot $results
setscale code
wrdata capdnl_replica.txt cap
.endc
.end

* filter bench, filter: the calibration side as after calibration, the filter at its code
.include filter_supply.sp

* input
VIND vind 0 dc 0 ac 1

.include filter_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* No operating point at the full supply converges by Newton, gmin or source stepping, held
* up by the capbanks' off units and the comparator's SR latch (runs/oppoint). ngspice's
* transient fallback takes the supply ramp's value at time zero, 0 V. So the supplies are
* made constant, and each operating point is a transient from rest at the full supply.
* optran's own source ramp is left off: with it, IBIAS stayed at 0.16 V instead of 0.39 V
* and every OTA ran starved in .ac and .noise.
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 0 0 0 20n 1.5u 0

* supply currents at the operating point, where the filter draws DC alone
op
let p_filter_mw = -i(vddf)*supply*1000
let p_rest_mw = -i(vdd)*supply*1000
print p_filter_mw p_rest_mw

* 2.2 MHz code, every node saved
ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
let ron_branch = abs((v(xfil.xb1.xrip.nf) - v(xfil.xb1.s1p))/(v(inp) - v(xfil.xb1.xrip.nf)))
let ron_r_filter = ron_branch[0]
print ron_r_filter
wrdata ac_fsel44.txt h

* noise at the same code
noise v(outp,outn) vind dec 20 10k 3Meg
setplot noise1
wrdata noise_fsel44.txt inoise_spectrum

* capacitor code 48 before calibration, 2.2 MHz code
let setting = 48
foreach bit 0 1 2 3 4 5 6
  let level = supply*(floor(setting/2^$bit) - 2*floor(setting/2^($bit + 1)))
  alter v.xheld.vk$bit dc = $&level
end
ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
wrdata ac_code48.txt h

* 280 kHz code at the calibrated code, with the longer operating point
* At this code the filter's envelope decays in about 1.5 us, and 1.5 us of optran moved its
* cutoff by 0.04 % against 3 us at ss_cold. At the 2.2 MHz code 1.5 us gave every figure of 3 us.
let setting = code
foreach bit 0 1 2 3 4 5 6
  let level = supply*(floor(setting/2^$bit) - 2*floor(setting/2^($bit + 1)))
  alter v.xheld.vk$bit dc = $&level
end
alter v.xcutoff.vf2 dc = 0
alter v.xcutoff.vf3 dc = 0
alter v.xcutoff.vf5 dc = 0
optran 0 0 0 20n 3u 0
ac dec 50 1k 30Meg
let h = v(outp) - v(outn)
wrdata ac_fsel0.txt h
.endc

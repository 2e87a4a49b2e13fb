* im3 bench, filter: two tones through the filter at its code
.include filter_supply.sp

* two tones after the power-up
VT1 vt1 0 dc 0 sin(0 0.1 700k 1.5u)
VT2 vind vt1 dc 0 sin(0 0.1 800k 1.5u)

.include filter_circuit.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(cal_done)

* TMAX at the step, so every step in the window is 5 ns and the tones are taken from them as
* they are. A step cut by the truncation error makes the measurement refuse the run.
tran 5n 14u 0 5n
let vout = v(outp) - v(outn)
let done_level = v(cal_done)/supply
wrdata im3.txt vout done_level

* low-power tones at the 978 kHz code, FSEL 16, on the same calibration
alter @vt1[sin] = [ 0 0.1 300k 1.5u ]
alter @vt2[sin] = [ 0 0.1 400k 1.5u ]
alter v.xheld.vlp dc = $&supply
alter v.xcutoff.vf2 dc = 0
alter v.xcutoff.vf3 dc = 0
alter v.xcutoff.vf4 dc = $&supply
alter v.xcutoff.vf5 dc = 0
tran 5n 14u 0 5n
let vout = v(outp) - v(outn)
let done_level = v(cal_done)/supply
wrdata lp_im3.txt vout done_level
.endc

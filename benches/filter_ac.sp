* filter bench, filter: the calibration side as after calibration, the filter at its code
.include filter_supply.sp

* input
VIND vind 0 dc 0 ac 1

.include filter_circuit.sp

* comparator output held low
* With the clock stopped both inputs of the comparator's SR latch are low. Left free, gmin
* stepping ends at the latch's balance point, where both NOR gates draw 18 uA, and a nodeset
* does not move it. CMP low is the state that a transient from rest ends in.
VCMP cmp 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating points by gmin stepping, then source stepping
* The off units of the capbanks sit on nodes that only their switches' leakage holds, a few
* pS. With SPICE's vntol of 1 uV gmin stepping stalls near 2e-12 S on them, and with 1 mV it
* converges. Each operating point is still a DC solution of the whole circuit, and optran
* from rest is the last fallback (runs/oppoint). At ff_cold, mismatch sample 8, gmin stepping
* failed, and the transient from its last point stopped on a time step too small after 17
* minutes; source stepping, tried before that transient, converged there. The transient from
* rest is no stand-in here: at ss_cold the common-mode feedback is still settling after
* 1.5 us, and the 2.2 MHz cutoff read 0.137 % above the DC operating point's (6 us: 0.001 %).
* The supplies are made constant for the fallback, since it would otherwise take the supply
* ramp's value at time zero, 0 V. optran's own source ramp stays off: with it, IBIAS stayed
* at 0.16 V instead of 0.39 V and every OTA ran starved in .ac and .noise.
option vntol=1e-3
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vddf[pwl] = [ 0 $&supply 1 $&supply ]
optran 1 1 1 20n 1.5u 0

* supply currents at the operating point, where the filter draws DC alone
* With power_and_noise = 0 (purcal/filter_split.py, for a mismatch sample or the model
* bench) the deck skips this operating point, the noise at this code and the low-power
* operating point, which only rows without samples read. Each analysis takes its own
* operating point, which is most of its time.
if power_and_noise = 1
  op
  let p_filter_mw = -i(vddf)*supply*1000
  let p_rest_mw = -i(vdd)*supply*1000
  print p_filter_mw p_rest_mw
end

* 2.2 MHz code, every node saved
ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
let ron_branch = abs((v(xfil.xb1.xrip.nf) - v(xfil.xb1.s1p))/(v(inp) - v(xfil.xb1.xrip.nf)))
let ron_r_filter = ron_branch[0]
print ron_r_filter
wrdata ac_fsel44.txt h

* noise at the same code
if power_and_noise = 1
  noise v(outp,outn) vind dec 20 10k 3Meg
  setplot noise1
  wrdata noise_fsel44.txt inoise_spectrum
end

* capacitor code 48 before calibration, 2.2 MHz code
* After a code change gmin stepping can stall again, on the units that have just opened, and
* ngspice's transient fallback from that point then stops on a time step too small (tt, code
* 43 to 48). These operating points are therefore taken by the transient from rest alone.
let setting = 48
foreach bit 0 1 2 3 4 5 6
  let level = supply*(floor(setting/2^$bit) - 2*floor(setting/2^($bit + 1)))
  alter v.xheld.vk$bit dc = $&level
end
optran 0 0 0 20n 1.5u 0
ac dec 50 10k 30Meg
let h = v(outp) - v(outn)
wrdata ac_code48.txt h

* 280 kHz code at the calibrated code
* The filter's envelope decays in about 1.5 us at this code, so the fallback runs 3 us.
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

* low power at the 280 kHz code
* LP comes from the held logic here, and the logic's own gate is in the logic and mode
* benches. The response is taken from the noise analysis as output over input-referred noise,
* which saves an operating point a code.
alter v.xheld.vlp dc = $&supply
if power_and_noise = 1
  op
  let p_filter_lp_mw = -i(vddf)*supply*1000
  print p_filter_lp_mw
end
noise v(outp,outn) vind dec 50 10k 3Meg
setplot previous
let h = onoise_spectrum/inoise_spectrum
wrdata ac_lp_fsel0.txt h
wrdata noise_lp_fsel0.txt inoise_spectrum

* low power at the 978 kHz code, FSEL 16
alter v.xcutoff.vf4 dc = $&supply
optran 0 0 0 20n 1.5u 0
noise v(outp,outn) vind dec 50 10k 3Meg
setplot previous
let h = onoise_spectrum/inoise_spectrum
wrdata ac_lp_fsel16.txt h
wrdata noise_lp_fsel16.txt inoise_spectrum
.endc

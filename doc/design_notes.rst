Design notes
=====

Failures met while building the circuit, with their cause and fix.

Switch junction areas a million times too large
  The replica branch stayed near 0 V after the supply ramp, although the
  operating point was right. The rarray expressions gave ``as`` and ``ad`` as
  ``W*0.29`` with W in metres, so each switch carried about 5 nF of junction
  capacitance. The expressions now multiply by ``0.29u``.

Long PMOS in the PSP model
  A 14/12 um drive device let its drain swing to -2.3 V during the supply ramp,
  with no path that could do so. Devices of L = 4 um and below do not show it, so
  the drive and copy devices are three 14/4 um devices in series.

Cascode bias diode not connected
  The mirror's cascode gates sat at VDD and no current reached the replica. The
  diode and the bias sink were on different nets. Both are now the IB pin.

Comparator decided the wrong way inside the loop
  Alone, the comparator resolved 5 mV correctly. With the replica and a kit
  buffer on its clock it resolved 8 mV the wrong way, because StrongARM kickback
  through the low-gain preamplifier and the unequal load of the NAND latch on its
  two outputs outweighed the input. The preamplifier loads are now 1/4 um (gain
  about 3, latch inputs near 0.55 V), and two equal inverters isolate the latch
  outputs from an SR latch of NOR gates.

Error amplifier offset over corners
  The five-transistor amplifier has about 38 dB of gain, and its output must sit
  0.16 V away from its balanced point at ss_cold and ff_hot, so the branch voltage
  missed VREF by -4.4 mV and +4.2 mV (about 1 %). The comparator now compares the
  replica with the branch voltage itself instead of VREF, so the amplifier's
  offset and finite gain cancel out of the calibrated RC product.

Replica node capacitance larger than planned
  With a 184 fF trim the loop converged on code 32 at tt instead of near 46. The
  replica node carries 1.015 pF beyond the capbank's capacitance in the filter use
  (comparator input 0.31 pF, capbank switch junctions and channels 0.19 pF, mirror,
  reset switch and wiring the rest), measured from charge runs at codes 42, 43 and
  46 after a full 30-period start. A first measurement after only two reset periods
  read 0.83 pF, because the error amplifier had not settled, and left the 280 kHz
  cutoff 1.25 % high. The trim was then set to 1.049 pF (1.015 pF plus half a
  unit). That value was later found to hold a charge-injection error as well
  (see below).

Replica branch current high at ff_hot
  With the first rarray wiring the loop converged on code 116 at ff_hot and both
  cutoffs came out 6 to 7 % low, with the OTA replaced by an ideal stand-in as
  well (runs/ota_gain_effect). The replica branch read 30.46 kOhm against
  32.75 kOhm for the same branch in the filter. Its binary branches had their far
  end at VSS, so their off switches saw 0.4 V with the source at 0 V and leaked
  8.7 nA/um at 105 C. The binary branches now have their own far-end pin (ABIN),
  which the filter ties to A and the replica ties to its branch node.

Capbank off switches leaking in the replica at ff_hot
  After the rarray fix the ff_hot code was 89 and both cutoffs still about 2 %
  high. The replica's charge fell from 7.07 pC at code 127 to 6.61 pC at code 0,
  against 6.97 pC from its branch current. The off bits' switches, at L = 0.26 um,
  leak 8.7 nA/um at 105 C from the replica node into the off units, so the
  replica looks larger than it is and the search stops low. At L = 0.13 um the
  leakage is 1.7 nA/um, and the switches are now 1.6 um per unit at that length.
  The ff_hot code rose to 92. The rest of the leakage is still there
  (runs/replica_cap).

OTA phase margin below 60 degrees at 21.33 pF
  The first OTA had 58.4, 55.6 and 57.3 degrees at ss_cold, tt and ff_hot with
  the 21.33 pF end of the range, and 46 degrees in its common-mode loop at
  ff_hot. The Miller zero sits below the crossover, so the crossover follows
  gm1 x gm2 x Rz, and an rppd nulling resistor let it spread 2:1 over the
  corners. The nulling resistor is now a triode NMOS, biased one diode above a
  replica of the second-stage gate, in series with a short rppd, and the Miller
  capacitor is 3.75 pF. The loop bench now reads 68.4 to 82.8 degrees.

Replica code changed on the edge that opened the reset
  The loop settled about four codes below the code where the replica voltage
  crosses the branch voltage. The search logic set the trial code on the same
  clock edge that opened the reset switch and started the charge, so the
  switches of the bits being cleared dumped their channel charge onto the
  replica during the charge window. A static run showed the replica 8.2 mV lower
  at tt than with the code set before the reset opened (runs/replica_cap,
  decision deck). The first trim, measured on the old switches, was 0.4 pF too
  large and hid most of the error at tt. The replica code now changes on the
  falling clock edge in the middle of the reset period, the reset switch is
  5/0.13 um so that half a period empties the replica, and the trim is
  0.652 pF, measured again at code 48.

Error-amplifier loop at 27 to 39 degrees
  The ealoop bench read a phase margin of 32, 27 and 39 degrees at tt, ss_cold
  and ff_hot with a 3.2 MHz crossover. The amplifier's output pole, set by the
  gates of the drive and copy stacks, was not far enough below the pole of the
  branch node. A 10 pF capacitor from the amplifier's output to VDD now makes it
  dominant, and the crossover is near 1 MHz with 62 to 71 degrees.

Cutoff at the 2.2 MHz code 1.8 % above the 280 kHz code
  With the replica fixed, tt read +1.86 % at 2.2 MHz and +0.04 % at 280 kHz.
  The OTAs' finite bandwidth raises the cutoff through Q enhancement, which
  grows with frequency. A 58 Ohm rppd in series with each integrating capacitor
  gives a phase lead that cancels it, and tt now reads -0.27 % at both codes.

Output common mode 21 mV low at ff_hot
  The start-up bench recovered from outputs at VDD within 0.3 us at every
  corner, but then read a common-mode error of 21.4 mV at ff_hot, which the
  normal operating point has as well. The CMFB's load mirror (XM3P against
  XMC3) ran at a ratio of 7.74 instead of 8, because the replica cascode's drain
  sat at the diode voltage, 0.14 V above the first-stage outputs, and its source
  sat higher too (0.155 V against 0.147 V), with both mirror devices close to
  triode at that VDS. The degenerated CMFB pair then needed
  0.8 uA of imbalance. A 4 kOhm rppd now drops XMC5's drain to about the
  first-stage output level, and the error is 10.7 mV at ff_hot and 2.8 mV at tt
  (start-up bench).

im3 at ss_cold stopped on a too small timestep after a reordering
  With the whole-circuit benches' common sources moved into one shared file,
  which changed only the order of the elements, the im3 bench at ss_cold
  stopped at 0.42 us, during the supply ramp, with "timestep too small". The
  benches went back to their own order, with which every corner runs. The cause
  inside the ramp was not found, so this bench's convergence at ss_cold depends
  on the netlist order and is open.

Search railed at code 0 at ss_hot
  With high passives at 105 C and 1.08 V the RC product is 1.26 times nominal,
  beyond the first capbank's 1.25, and the loop stopped on code 0 with CAL_SAT
  high. RC is higher hot than cold, so ss_hot and not ss_cold sets the low end.
  The unit is now 84 fF (7.43 um) and the fixed plate 10.19 pF, which with the
  trim gives 11.95 to 23.4 pF on the extracted array, 0.68 to 1.34 of nominal RC.
  The project's row code_margin holds every corner's code four codes from either
  rail.

Input noise 97 to 104 uVrms at ss_hot
  The resistors' noise goes as the square root of T times R at a fixed cutoff,
  and ss_hot has both high. With the low-Q section first, its noise reached the
  output through the Q = 1.307 section's 3 dB of peaking at the band edge. The
  high-Q section now comes first, and a forced-code .noise run at ss_hot reads
  80.7 against 97.5 uVrms, with no change of area, power or phase margin.

Replica capacitance grew 2.8 fF a unit with the code
  An on capbank switch adds its channel and drain junction to the replica node,
  which the filter's virtual ground never charges. The charge-run method of the
  replica_cap deck read the slope as 3.3 fF a unit, because at high codes the
  0.5 pF step moves the replica by a few millivolts and a small charge change
  looks like a large capacitance. A small-signal run at 0.2 V (runs/replica_ac)
  read 2.8 fF a unit. Each bit now has a shorted NMOS dummy of 1.65 times its
  switch's width, on while the switch is off, and the node holds within 14 fF
  over the codes on the extracted array at tt.

Off units leaked 3.9 % of the replica charge at ff_hot
  With the off units' switch-side plates at VSS, their switches leak from the
  ramping replica for the whole charge window, 3.9 % of the charge at code 0 at
  ff_hot. The replica is now pulled to VDD in the first half of each reset period,
  while every bit is closed, so the off units keep their plates near VDD - VTN.
  Their leak then flows into the replica, and only while it is near VSS. At
  code 85 at ff_hot the charge moved from -0.94 % to +0.7 % against code 127,
  and at tt it moved by 0.2 % at every code. That exploratory deck drove the
  preset from bench sources and was not kept.

Trim out of step with the range
  The dummies and the preset switch raised the replica node's own capacitance
  from 0.6 to 1.6 pF, and the trim with it, which moved the whole range up by
  1 pF and took code 4 to 1.20 of nominal RC. The fixed plate went from 11.30 to
  10.19 pF so that the range covers 0.72 to 1.30 again.

Sign-off did not finish within CI's two hours
  The im3 bench, the whole circuit calibrating and then carrying two tones for
  22 us, had not finished after 30 minutes at tt in CI, and the filter bench's
  calibration transient took 480 s a run with the extracted arrays. Timing each
  deck alone found three causes. The calibration deck copied every finger of the
  eight filter capbanks' switches onto the code nets, 512 PSP devices that only
  load the logic, and each bit is now one device of the summed width and fingers
  (480 to 191 s at tt). With a code model in the circuit ngspice lowers trtol to
  1, and set xtrtol=7 gives back SPICE's default with the same code at tt and
  ss_cold (191 to 111 s). The loop and cmloop benches spent most of each run in
  Newton, gmin and source stepping that fail, before the transient that finds
  the operating point; they now start with that transient from rest (315 to
  about 50 s a loop run, same margins within 0.001 degree; 100 ns steps stopped
  on a time step too small at code 127, 20 ns steps do not). The im3 bench is
  split as the filter bench is, and its tones start after the power-up (955 s
  whole, 170 s split, at tt on the schematic array, same code, IM3 -96.6 and
  -97.2 dBc).

Filter .ac and .noise at a starved operating point
  After calibration the 2.2 MHz code read 0.7 to 1.9 % above the 280 kHz code,
  while a held-code run put them 0.1 % apart. The filter decks took each .ac
  operating point from optran with a 0.5 us source ramp. That operating point
  held IBIAS at 0.165 V instead of the 0.387 V that the power-up transient
  reaches, so every OTA ran on a fraction of its bias in .ac and .noise, and the
  loop bench gave 96 instead of 81 degrees with the same ramp. The ramp is now
  left off (optran from rest at the full supply, 20 ns steps to 3 us; with 50 ns
  steps the operating point of one CI sample, tt sample 5, stopped on a time
  step too small). At tt the 2.2 MHz error went from -0.22 to -1.66 %, the 280
  kHz error stayed at -1.64 %, and the noise went from 79.1 to 70.9 uVrms. Every
  filter figure before this fix was read at the wrong bias.

Calibrated cutoff 1.65 % low at tt
  With the bias fixed, both codes read -1.65 % at tt and -0.5 to -2.9 % over the
  corners. The half unit of the trim accounts for -0.27 %, and the filter at a
  held code sits 1.0 % below 1/(2 pi R C) of its rarray and capbank, from the OTAs
  and wiring. The replica lands where its static figures put it (code 44 against
  43.5), and about 0.5 % is not yet split. The integrators' trim went from 1.645 to 1.379 pF, which centres tt
  (+0.01 and +0.10 %) and leaves the corners from -0.97 % (ss_cold) to +1.70 %
  (ss_hot) without mismatch.

Miller fault ran for half an hour and was not caught
  The planted fault that draws the OTA's Miller capacitors at a tenth of their
  area makes every integrator oscillate. Its loop runs took 9 to 26 minutes
  each, because the transient that finds the operating point followed the
  oscillation, and the loop post then refused the return ratio (-5.3 degrees at
  10 MHz, not negative feedback), so spec:pm gave no value instead of failing.
  The fault now draws them at half their area. The loops stay stable, the runs
  take about a minute, and the margin falls to 43 to 55 degrees (loop bench, tt
  and ff_cold, both codes).

Sign-off runs slowed each other
  With eight runs at once on eight cores, a filter run took 4.2 minutes against
  about 3 alone, and the whole sign-off summed 204 core-minutes before its
  faults. .ci/run then let signoff run four at a time: 183.2 core-minutes and
  49.4 minutes in all. With the calibration at trtol 20 and the filter's power
  read at its operating point, four at a time took 108.9 core-minutes and 31.6
  minutes, and six at a time 128.3 core-minutes and 24.3 minutes (.ci/run on a
  clean clone, eight cores), so .ci/run now runs six.

Replica charge set by the last decision
  Two trials of one code after different earlier trials (runs/replica_path, tt)
  ended their charge 1.2 to 1.9 mV apart, 0.6 to 0.9 of a code step, against the
  0.1 mV of review finding 11. The comparator compared the replica with BRANCH,
  the error amplifier's own input. When the preset lifted the replica past
  BRANCH after a trial that had ended below it, the comparator's input pair
  moved its channel charge onto BRANCH (+34 mV against +10 mV), and the error
  amplifier's loop, near 1 MHz, was still settling when the next charge began
  four periods later, 3 mV apart on its gate. With the comparator's other input
  on VREF instead, the two histories ended 0.005 mV apart. An RC of 100 kOhm and
  1 pF between BRANCH and the comparator did not help (1.66 mV), because the
  charge still reached BRANCH through the resistor. The mirror now has a third
  copy, equal to the drive and the charge copy, into its own rarray branch
  (SENSE), and the comparator compares the replica with SENSE. The error
  amplifier's offset and gain still cancel, and the two histories end 0.02 to
  0.03 mV apart. The search had been biased by about -1.1 % at tt: the
  calibrated cutoff went from +0.01 to +1.17 % there. The trim went from 1.379
  to 1.560 pF, which put tt at -0.06 % and the corners from -1.57 % (ff_cold) to
  +0.94 % (ss_hot), and then to 1.512 pF, which centres that range.

Operating points from nodesets
  Each .ac and .noise of the filter deck takes its operating point by optran,
  about 7 s of a 48 s deck. Writing the operating point of one optran into a
  .nodeset for every circuit node did not let Newton converge from it: the PSP
  and r3_cmc internal nodes take no nodeset, gmin stepping reached NaN at VREF,
  and the optran that followed took twice as long. Not kept. The 1.5 us power-up
  transient that measured the filter's supply current went instead: the
  current is read at the operating point, where the filter draws DC alone
  (6.1816 against 6.1813 mW at tt sample 1; both cutoffs unchanged at ff_cold
  and ff_hot).

Gain from the noise run
  Taking the 2.2 MHz code's gain as output over input-referred noise of the
  .noise run would save one operating point. At ff_cold it put the cutoff
  0.063 % above the .ac run of the same deck, and 15 % apart in gain near
  30 MHz, so it is not the same measurement and was not kept.

Switch share read from wider switches
  Finding 9 was first judged by widening every capbank switch four times and
  taking 4/3 of the cutoff's change, which gave -0.355 % at ff_hot against the
  0.2 % asked. The wider switches also add junction and channel capacitance at
  the virtual ground, which lowers the OTAs' feedback factor and raises the
  cutoff by itself. A resistor of each finger's own Ron in series, which doubles
  Ron and adds no capacitance, moved the cutoff by -0.041 % at ff_hot and at
  most -0.069 % over the five corners, so the switches were not changed.

Comparator threshold in the search
  At tt, ss_cold and ss_hot the search cleared a trial with the replica 0.31 to
  1.07 mV above SENSE and ended one code low, +0.55 to +0.75 % of cutoff, while
  the comparator alone trips at +0.10 mV. When the latch fires, its input pair
  pulls both preamplifier outputs down by about 240 mV, and the preamplifier's
  gate-drain capacitance passes that to its inputs. The replica holds on 24 pF,
  but SENSE, a 36 kOhm node, fell 5.4 mV, and the threshold moved to +1.64 mV
  (runs/residual/latch). Clocking once a step and the previous decision moved
  it by 0.04 mV at most. 0.5 pF on the preamplifier's outputs took the kick
  away, but slowed them to about 18 ns and changed the replica's charge through
  the input pair's gates, so it was not kept. A 4 pF MIM on SENSE brings the
  threshold to +0.26 mV, and no search at the five corners loses a code to it.
  The calibrated cutoff then spanned -1.23 to +0.55 % over the corners, and the
  trim went from 1.512 to 1.465 pF to centre it.

Loop bench operating point under the Miller fault
  With the trim at 1.465 pF the planted fault of half-size Miller capacitors
  made the loop bench's transient from rest (20 ns steps) stop on a time step
  too small at ss_cold and code 127. Every one of the bench's eight .ac runs then
  spent about 2.6 minutes failing on the same operating point, and signoff
  counted the voided run as an error rather than a caught fault. The faulted
  circuit is stable there (a plain transient settles), and 5, 10 and 40 ns
  steps all found its operating point, so the step is now 10 ns, which gives the
  same margins at the five corners (68.35 to 86.67 degrees). A failed .ac now
  ends the run at once.

Replica operating point in the model bench
  The model bench's replica deck holds the replica node at a voltage and reads
  its current and capacitance at code 0 and at each bit. Its .op did not
  converge by Newton, gmin or source stepping, as the filter's .ac operating
  points do not. optran (a transient from rest at the full supply) finds it, and
  the deck goes there at once, 37 s for the sixteen operating points.

Complex numbers in Icarus
  The model's filter equations first passed complex values as unpacked structs
  and returned them through output arguments, which Icarus 12 does not take.
  A complex value is now the 128 bits of its two reals ($realtobits), and each
  complex operation is a function that returns one.

Timing derate in the flow
  set_timing_derate with -early and -late in one command stops OpenSTA
  (STA-0110). The 5 % derate is two commands in flow/afc_sar.sdc: -early 0.95
  and -late 1.05.

Reset-to-one flops in the flow
  RESET and REP reset to 1. Synthesis mapped them onto sg13g2_dfrbpq flops with
  inverters on D and Q, which the search does not need. With sg13g2_dfrbpq_1 and
  _2 in DONT_USE_CELLS those outputs come from sg13g2_dfrbp_1's Q_N pin.

Per-corner slacks of the flow
  The flow's metrics JSON holds one worst slack over both corners. Slacks a
  corner come only from 6_finish.rpt, which flow/run_flow.py reads, and ORFS's
  make has to run in the output folder, or its reports land in the platform's.

Logic fault that changes nothing
  A search that clears the bit below the one under test, read plainly, changes
  nothing: that bit is still zero when it is cleared. The planted fault
  (tests/faults/sar_clears_lower_bit.patch) keeps the bit under test when it is
  rejected and clears the one below, which the logic bench then fails 144 times.

Charge copy out of saturation at ss
  With low passives at ss_cold the calibrated 2.2 MHz cutoff sat 1.9 % high
  (code 79), and the model bench read the charge current 1.5 % below V_B / R_B.
  The PMOS steering switch, with its gate at VSS, held the steering node a VSG
  above the replica (0.68 to 0.70 V at ss_cold, 0.60 to 0.62 V at ss_hot), and
  the charge copy's cascode left saturation: the copy ran 1.36 to 1.81 % below
  the sense copy over the ramp at ss_cold and 1.32 to 1.70 % at ss_hot (res_mirror
  at the Gauss points). The steering switches are now NMOS, the node follows
  the replica within 25 mV, and the copy holds within 0.04 % of the sense copy
  at the five corners. ss_cold now finds code 82 at +0.14 % (filter bench,
  extracted array, no mismatch).

IM3 read through a linear resampling
  The im3 bench first resampled its transient linearly onto a grid of 4002
  points from 4 us before taking the DFT. ngspice's own steps over the window
  are all 5 ns (the TMAX), but they start 2.5 ns after the window does, and the
  new grid's spacing was no multiple of them, so the interpolation error changed
  from point to point and set a floor. At tt (schematic, extracted capbank) the
  bench read -95.4 dBc, against -96.8 dBc from the run's own samples. The
  measurement now takes the window's samples as ngspice computed them, from the
  first one at or after the window's start, and refuses samples that are off one
  uniform grid, which is what a step cut by the truncation error control gives.

Filter deck operating points only by optran
  No operating point of the filter bench's circuit at the full supply converged by Newton,
  gmin or source stepping, so the filter deck took each one by optran from rest. Two parts
  caused it (runs/oppoint, tt). A capbank unit whose switch is off has its bottom plate on a
  node that only the switch's leakage holds, a few pS, and gmin stepping stalled near
  2e-12 S on those nodes at SPICE's 1 uV vntol. With the clock stopped, the comparator's SR
  latch has both inputs low, and gmin stepping left it at its balance point. The filter deck
  now holds CMP low with a source and runs its operating points by gmin stepping at a vntol
  of 1 mV. That cut the filter deck's time by 43 to 68 % at the five corners and moved no
  cutoff by more than 0.0023 % (filter bench, schematic cells with the extracted capbank).
  Shunting every node with 10 GOhm instead failed at ss_hot.

IM3 figure moved by the element order
  When the filter and im3 decks moved from Python into benches/, a first layout put the
  held sources and the input source in other places of the netlist. IM3 at tt went from
  -95.44 to -96.07 dBc with nothing else changed, because the transient takes other time
  steps. benches/filter_circuit.sp keeps the old element order (the run's sources are
  subcircuits placed where they were), and the figures came back to the last digit.

Comparator output at mid-rail before the first latch
  One mismatch sample of res_comparator read its offset at the start of the ramp
  and was left out of the sigma (three of 30 when the old bench was run again by
  hand, at -19.9 mV). The SR latch's two NOR gates, both inputs low
  while the StrongARM precharges, sat at their balanced point in the operating
  point, with CMP at 0.58 to 0.64 V. There it stayed until the first latch, and
  where it drifted up across VDD/2 the bench read that as the trip. The first
  decision cleared it in every sample, and a supply ramp from zero powered it up
  low in 20 samples of 20. QB's pull-up and OUT's pull-down are now twice as wide
  as their mirror images, which leaves no sample at the balanced point, and the
  bench looks for the trip only after the first latch, so every sample counts.

Comparator offset three times its budget
  With SENSE's network in place the comparator read 2.0 mV at one sigma (tt, 30
  samples), against 0.67 mV. Its 4 um2 NMOS diode loads gave 1.0 mV by the kit's
  parameters, the latch side 1.6 mV by difference, and the
  preamplifier's gain of 3 divided the latch's part only a little. The input
  pair cannot grow, since it sets the capacitance on REP. The loads are now
  36 um2 at the same W/L, the latch pair 32 um2 and the cross-coupled devices 4
  and 8 um2, which brought it to 1.0 mV. It is still over the budget.

Resistor loads added capacitance to REP
  rppd loads of 113 kOhm gave the preamplifier a gain of about 10 and the
  comparator 0.47 mV at tt, but cextra rose by 52 fF at tt and 150 fF at
  ss_cold. With REP far below SENSE, PN rose toward TAIL, and the input pair ran
  in triode with its channel under the gate. Any linear load with that gain
  swings PN that far, so the loads stayed diodes (runs/residual/latch/rload.patch).

Transient fallback from a stalled gmin step
  With the operating points by gmin stepping at a 1 mV vntol, the filter bench
  failed at tt once the code found was 43: gmin stepping stalled at code 48, and
  ngspice's transient fallback, which started from the stalled point, stopped on
  a time step too small. The same operating point taken at once by the
  transient from rest converged. The deck now uses gmin stepping only for its
  first operating point and the transient from rest after each code change.

Current sinks beside the diode loads added capacitance to REP
  NMOS sinks that took two thirds of each side's current raised the
  preamplifier's gain from 2.85 to 6, and the comparator read 0.59 mV at tt.
  The clamp on PN stayed 10 mV below the cell with diode loads alone, but near
  balance the input pair's gate-drain capacitance is multiplied by the larger
  gain, and REP saw more from 0.35 to 0.42 V, up to 24 fF at tt and 37 fF at
  ss_cold (cin.sp). The sinks were dropped, and the next trial put the gain in a
  second stage after the preamplifier, whose input capacitance falls on PN and
  PP instead (runs/residual/latch/sinks.patch).

Second gain stage left the latch's offset larger at its input
  A diode-loaded second stage between PN, PP and the latch raised the gain
  ahead of the latch from 2.85 to 10.5, and the two stages at rest read
  0.47 mV. The comparator still read 0.65 mV at tt and 0.77 mV at ff_hot, so
  the latch's share had grown from 1.8 mV at its input to about 5 mV (6 mV at
  ff_hot), and the budget was missed at ff_hot. Moving QN and QP from 0.68 to
  0.56 V at tt changed that share little, and more gain (8/8 um loads, 11.5)
  still read 0.69 mV at ff_hot. Adding 0.5 pF from QN and QP to VDD, against the
  latch's kick, left ff_hot at 0.74 mV. With mismatch on the latch's two pairs
  alone the two-stage cell read 0.41 mV at ff_hot, about 4 mV at the latch's
  input. Whether the corner or the second stage raises it is not yet known,
  since the cell in place was split at tt only. The cell was left as it was
  (runs/residual/latch/stage2.patch).

LP buffer broke the filter deck's operating point
  With the LOWP input buffer and the LP output buffer both among the other
  buffers of purcal and calibration_top, the split filter deck's first operating
  point failed dynamic and true gmin stepping at tt, and its transient fallback
  stopped on a time step too small (filter bench, tt, code 43). Either buffer
  alone converged, and so did the filter deck without them, so the element order
  and not the circuit was at fault, as the README describes for the 0 V supply.
  The LP buffer now comes after XCAL, just before the filter, and the deck
  converges by gmin stepping with the figures of the deck without the buffers.

A cutoff driver of its own for bit 4 moved the full-power loop margins
  The loop and cmloop decks take the low-power mode at FSEL 16 after the
  full-power analyses at FSEL 63, in the same run. A source and resistor of
  their own for bit 4's buffer moved the full-power figures at tt in their fifth
  digit (b2i1 at code 0 from 81.1065 to 81.1066 deg, crossovers by up to 4 ppm),
  because the operating point comes from a transient from rest, which ended a
  little differently. Bit 4 now takes the common driver through a 0 V series
  source, which the control script raises to the supply with the common driver
  at 0 V. The full-power figures then print exactly as before at tt (loop at
  codes 0 and 127, cmloop, schematic OTAs with the extracted capbank).

Model bench's OTA deck found no operating point with the low-power OTA
  Once the OTA had its LP pin (5dc7815), the model bench failed at tt in its
  OTA deck. Newton, gmin and source stepping failed on the OTA with its DC loop
  closed through the 1 kH inductors, and ngspice's transient fallback stopped on
  a time step too small. The deck now loads the OTA with the integrator's own
  network (capbanks, trim, phase lead with its switch, wiring) at the mode's
  cutoff code and runs with rshunt=1e12, as the filter decks do. Gmin and source
  stepping still fail, but the transient fallback converges in both modes, and
  the deck fails the bench unless the output common mode sits within 50 mV of
  VREF (+5.3 mV in full power, -0.3 mV in low power, model bench, tt). Which of
  the changes let the fallback converge was not isolated. The four fallbacks
  take about 15 s of the bench's 143 s.

Low-power filter deck of the model bench stalled at ss_cold
  The model bench's .ac of the filter at FSEL 16 with LP high took its operating
  point by gmin stepping, as the filter deck's first one does. At ss_cold gmin
  stepping failed, and ngspice's transient fallback from the stalled point
  stopped on a time step too small (make sweep at 0a6c85c). The deck now takes
  that operating point by the transient from rest alone, 3 us, and converged at
  all five corners (make sweep at 0696143), in about 10 s at tt.

Narrow low-power fingers moved the full-power crossover
  The first low-power OTA split each current source into a small always-on
  device and a large switched one, the small ones drawn narrower (5 and 4 um)
  than the bias diode XB0. Their different width changed the mirror ratios and
  the drain capacitances, and the full-power crossover of the loop moved by 2.5
  to 6 % (benches/blocks/ota_loop.sp over the corners). Every finger now keeps
  XB0's 8 um, and the modes differ only in how many fingers take gate gl.

Output cascodes lost headroom in low power
  With the tail and output sources at a quarter, the cascode bias from XB1 kept
  its full-power level, so XM5 left saturation in low power. XB1 is now split
  into XB1 and XB1L on gl, one finger each, and the cascode bias falls with the
  mode (5 uA in low power).

Phase lead wholly on the summing-node side cost 1.2 degrees
  The first switched lead put all of it between the capacitors and the summing
  node (the capbank's TOP on the output), 185 Ohm with a switched branch beside
  it. The cutoffs matched today's within 0.03 % with 62.7 Ohm in full power,
  but the loop margin at code 127 fell by up to 1.22 degrees (loop bench, tt),
  and the same structure with an ideal switch lost about 1 degree, so the
  position and not the switch was at fault. 29 Ohm of the lead now sits on the
  output side, fixed, and the rest on the summing-node side.

Lead switch loaded the summing node
  With its gate driven straight from LPB, the 480 um lead switch put its
  channel capacitance on the summing node behind the whole lead, and the margin
  at code 127 fell 1.09 degrees at tt (b1i1). The gates now take LPB through
  40 kOhm each, so they follow the channels above a few megahertz, and the same
  loss was 0.46 degrees (loop bench, tt, runs/README.rst, Low-power phase lead).

Switch alone across the low-power resistor spread the cutoff
  A switch straight across the low-power part of the lead passes its whole Ron
  into the full-power lead. With 480 um the 2.2 MHz cutoff was +0.19 % off
  today's at tt and -0.18 % at ss_cold, where Ron is three times higher (filter
  bench, no mismatch), which leaves no room for the other corners inside 0.2 %.
  A 38 Ohm resistor in series with the switch, beside 156 Ohm, passes 63 % of
  Ron's spread, and the switch is now 720 um wide.

Model bench read only the summing-side part of the lead
  The model bench's lead deck drove TP and read the current into the summing
  node, which gave 32 Ohm in full power once 29 Ohm of the lead had moved to
  the output side. Its AC current at 1 MHz, with TP held still and the lead's
  10 mV DC offset left on, read -1.0 pF at tt and -13 pF at ss_cold, and the
  bench stopped. The offset put DC current through the lead switch, and its
  gate, which follows the channel through 40 kOhm, turned that into AC current.
  The deck now drives both sides of the capacitors and reads each part's current
  (61.3 and 184.8 Ohm at tt), then takes the offset away and lets TP move with
  the summing node for the AC current: +1.34 pF at tt and +1.22 pF at ss_cold in
  full power.

First operating point by gmin stepping failed in one sample
  In CI on 4555a2b the filter bench failed at ff_cold, mismatch sample 8: gmin
  stepping of the first operating point (2.2 MHz code) failed, and ngspice's
  transient fallback from its last point stopped on a time step too small after
  17 minutes of the run. Taking that point by the transient from rest instead
  converged there, but at ss_cold it left the common-mode feedback still
  settling after 1.5 us: the filter power read 4.79 mW against 5.11 mW at DC and
  the 2.2 MHz cutoff 0.137 % high (0.01 % after 3 us, 0.001 % after 6 us), which
  CI on 5b2fe6d showed (+0.451 % at ss_cold). The deck now tries source stepping
  after gmin stepping and before the transient, and source stepping converged at
  ff_cold sample 8. The code-48 point, still taken by the transient from rest
  after the code change, reads the uncalibrated error at ss_cold 0.19 points
  high (+20.54 % against +20.34 % at DC), on a row with no limit; the 280 kHz
  and low-power points agreed with DC within 0.003 points.

Sign-off over its time budget with the low-power benches
  The CI run of 4555a2b took 37.5 minutes in purcal's spec stage alone, six runs
  at a time, and its runs summed about 214 core-minutes before the faults (from
  the run folders' times; the run was stopped in the faults). The causes: every
  analysis of the filter deck takes its own operating point by a transient from
  rest, about 7 s of its 8 s, and a mismatch sample ran all eight although its
  rows read only five; the loop bench took its eight operating points at 10 ns
  steps; the planted Miller fault reran row pm's ten loop runs, two at a time,
  about 12 minutes after the spec stage; and the start-up runs, 6 to 8 minutes
  each, come last. A mismatch sample now skips the analyses of the rows that
  take no samples (the power and full-power noise), the loop bench steps at
  20 ns (every margin within 0.007 degrees), the Miller fault is judged on row
  pm_tt (row pm at tt, two runs), the model bench's transistor deck skips the
  same analyses, and .ci/run lets seven runs go at a time. CI on 5b2fe6d then
  took 28 min 52 s and 180.5 core-minutes, and on 0fc1c06, with the filter's
  first operating point by gmin and source stepping again, 27 min 10 s and
  170.9 core-minutes.

Capbank shield strips under M1.e
  The Metal1 shield strips under the bit lines, 1.6 um wide at the 1.815 um
  pair pitch, stood 0.215 um apart in 60 places, against M1.e's 0.22 um beside a
  line wider than 0.3 um over a run of more than 1.0 um. The kit's KLayout deck,
  which signoff's drc runs, passed them: its M1.e does not fire between two lines
  that are both wide. The strips are now 1.59 um wide and 0.225 um apart, and
  tests/test_layout.py holds the Metal1 rectangles of layout/capbank.py to M1.e.

Design review
=============

The plan was reviewed before design work by reading and arithmetic. Each finding is kept
below with its failing case, its severity, the fix taken into the design and the test or run
that covers it. Figures are on the schematic, and each names its bench and corner. Runs under
runs/ hold the command that made them (runs/README.rst) and what they printed.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 1
     - .ac and .noise solve a new operating point at the logic's reset code, so the cutoff
       reads -6.4 % while the loop converged
     - blocking
     - One ngspice run reads the code back from the logic, holds the code nets at it
       through bench resistors and runs .ac and .noise without parsing again
     - The filter bench prints the code it read back (8, 45 and 89 at ss_cold, tt and
       ff_hot). runs/ac_tran_check at tt compares the .ac gain at 2.2 MHz with a transient
       sine at the held code: -3.2896 and -3.2938 dB, 0.025 % of cutoff apart, within the 0.3 %
       asked for
   * - 2
     - Switches at a 0.60 V virtual ground need huge W, and the replica's dummy switch is
       biased unlike them, a 0.55 to 0.8 % error over corners
     - blocking
     - VREF = 0.40 V sets the common mode and the calibration level, PMOS-input OTAs, the
       replica's always-on switch at VREF, every switch sized to its branch
     - Filter bench at ss_cold: Ron/R is 1.21 % in the replica branch and 1.28 % in a filter
       input branch. With every rarray switch twice as wide (runs/switch_width) the calibrated
       2.2 MHz cutoff moves -0.22 % at ss_cold and +0.16 % at ff_hot while the uncalibrated
       one moves 0.6 %. The 0.2 % asked for is missed by 0.02 % at ss_cold, within one code
       step (0.5 % at code 8). With the capbank switches doubled as well the cutoff moves
       +1.3 % and +3.7 %, which is open (see finding 6)
   * - 3
     - The error amplifier's output cannot reach the drive gate at ff_hot, and the branch
       settles several percent off
     - blocking
     - Drive and copy devices at about 0.3 V overdrive at ss_cold, a headroom column for
       ff_hot, and the comparator referred to the branch voltage itself
     - ealoop at ff_hot: DC gain 31.0 dB, branch minus VREF +4.3 mV, phase margin 71.0
       degrees. Because the comparator refers to the branch, that error cancels out of the
       calibration
   * - 4
     - Power does not close with a 150 MHz crossover and the output load
     - blocking for power
     - Crossover of 100 MHz or more, load of 1 pF a side and 50 kOhm differential
     - Loop bench, output OTA (biquad 2, integrator 2), codes 0 and 127: 76.6 and 71.9
       degrees at ss_cold, 76.0 and 70.8 at tt, 74.2 and 68.4 at ff_hot, the lowest of the
       four OTAs. Power row at tt: 6.19 mW (filter bench)
   * - 5
     - The plan took the OTA bandwidth term as -f0/ft, while Q enhancement makes it positive
     - major
     - Budget +1.4 %, and the model uses the OTA's measured A(s)
     - Not yet shown for the model, which is not built. Before the phase-lead resistor went
       in, the filter bench put the 2.2 MHz code 1.6 to 2.0 % above the 280 kHz code at every
       corner, which is the reviewed sign. A 58 Ohm rppd in series with each integrating
       capacitor now cancels it (0.01 % apart at tt)
   * - 6
     - Charged from its common plate, the replica sees off-switch junctions that the filter
       does not, and a railed code is silent
     - major
     - The replica is the capbank charged from its switch side with its common plate at VSS,
       and CAL_SAT flags codes 0 and 127
     - runs/replica_cap: against code 0 the replica moves +0.07 % and +1.05 % at codes 48 and
       127 at ss_cold, and -0.49 % and +0.46 % at ff_hot, so 0.4 % is missed at code 127.
       The switched-in units' switch junctions charge with the replica, and at ff_hot the off
       switches leak 2.9 % of the charge at code 0. Open. CAL_SAT is checked by the logic
       test. The high-passive 105 C crossing was not run
   * - 7
     - Resistor noise rises toward the band edge, so the noise budget is understated
     - major
     - OTA white noise of 4.5 nV/rtHz at 105 C, 88 uVrms budgeted at ff_hot
     - Noise row at ff_hot: 94.9 uVrms (filter bench), met with 5 % to spare. The high-rppd
       105 C crossing was not run
   * - 8
     - The rows need 44 calibrating transients of 3 to 5 minutes, so CI time was undercounted
     - major
     - Attenuation, noise and power come from the filter bench's own calibrating run
     - One ss_cold filter run took 222 s with another run on the second core, and the 10 mismatch samples with the nominal run at ff_hot took 1290 s on two
       cores. The whole CI run, with `signoff run` on both configurations, took 1103 s, against
       the 30 minutes that CI aims at
   * - 9
     - Each capbank switch's Ron in series with its unit lowers the 2.2 MHz cutoff, which the
       replica never sees
     - major
     - Ron x C of each bit at most 0.4 ns
     - runs/switch_share, extracted, five corners: a resistor of each finger's own Ron in
       series doubles it and moves the 2.2 MHz cutoff by -0.041 % at ff_hot (code 79) and
       at most -0.069 % (ss_cold). Ron x C is 0.05 ns a bit at ff_hot and 0.26 ns (bit 0
       0.32 ns) at ss_cold. Met. The -0.35 % first read from 4x wider switches was mostly
       their added capacitance at the virtual ground
   * - 10
     - The search truncates instead of rounding, a one-sided error up to 0.5 % at low codes
     - minor
     - The integrators' trim adds half a unit
     - Not yet shown: the model sweep of the RC spread needs the model
   * - 11
     - A cleared MSB keeps its charge through reset, so later ramps depend on the path
     - minor
     - Every replica bit is closed during reset
     - The logic test checks that the replica code is 127 in the first half of every reset
       period. runs/replica_path: a trial of code k after a trial of 126 and after one of 1
       ended 1.2 to 1.9 mV apart with the comparator on BRANCH, from the comparator's input
       charge upsetting the error amplifier. With the comparator on a sense copy of the
       branch, 0.02 to 0.03 mV apart at tt and 0.06 to 0.09 mV at ff_hot

Second review
-------------

Two further cases were found by reading the plan and the specification. Both held for the
plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Test or run
   * - S1
     - At ss_cold an OTA can start with its outputs at VDD. The integrating capacitors carry
       the inputs up, both PMOS pairs turn off, and a CMFB that only acts on the first-stage
       loads cannot pull the outputs down, so the filter stays latched.
     - The CMFB's VCM side feeds the first-stage outputs, so outputs high also pull the
       first-stage outputs up and turn the second stage on
     - Row startup of signoff/purcal.toml, every corner. The whole circuit powers up with
       every OTA output held at VDD and its first-stage outputs at VSS, then is released.
       It leaves that state within 0.3 us at every corner, and the output common-mode error
       is then 2.0, 2.8 and 10.7 mV at ss_cold, tt and ff_hot (start-up bench)
   * - S2
     - The replica is charged from the switch side, so plate and wiring capacitance there
       adds to the replica but sits on a virtual ground in the filter. With the schematic
       array the cutoff rows can pass while the drawn one is 2 % off.
     - The cutoff rows must run with the extracted capbank, mismatch kept, for the replica
       and all eight filter arrays, with the trim set from that extraction
     - Not built yet, because the capbank is not drawn. Listed in signoff/pending

Review of the first landing
---------------------------

The landed schematic was run at the crossings of the specification's ranges and with 30
mismatch samples at tt. Two crossings broke rows, so ss_hot and ff_cold became corners of the
locked limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Test or run
   * - L1
     - ss, 1.08 V, 105 C, wcs: RC at 1.26 of nominal, the search rails at code 0
     - 84 fF units and a 10.19 pF fixed plate, 0.68 to 1.34 of nominal RC on the extracted
       array
     - Rows code_margin (every corner), code_margin_samples and startup_code_margin. Filter
       and start-up benches at ss_hot, extracted: code 10 (CI, comparator on SENSE)
   * - L2
     - Noise 103.8 uVrms at ss_hot
     - High-Q section first
     - Noise row at ss_hot: 83.8 uVrms (filter bench in CI, extracted, operating point from
       rest at the full supply)
   * - L3
     - Output OTA 55.9 degrees at ff_cold, crossover near 200 MHz
     - Output sources mirrored straight from the bias diode, nulling resistor a triode NMOS
       alone
     - Loop bench: lowest 68.35 degrees at ff_cold and code 127, 68.35 to 86.67 over the
       five corners and both codes (CI, trim 1.465 pF)
   * - L4
     - Calibrated error follows the code (replica switch capacitance, off-switch leakage)
     - Channel dummies on the replica node, replica preset to VDD before the trial code
     - runs/replica_ac: node flat within 14 fF over the codes, extracted, tt. The residual
       table of doc/design.rst splits the error at each corner (runs/residual/trials.py,
       replica_ac and switch_share at the five corners). The comparator's threshold in the
       transient, which cost one code at tt, ss_cold and ss_hot, was removed by 4 pF on
       SENSE. The trim's MIM corner against the node's MOS capacitance is left, -0.65 to
       +2.13 %, which the OTAs' bandwidth partly offsets
   * - L5
     - Cutoff sigma 0.70 % over 30 samples at tt
     - Comparator latch pair from 1.04 to 8 um2
     - runs/residual: comparator offset sigma 2.7 to 1.5 mV, random terms in quadrature
       0.71 to 0.41 % (R x C term re-read at a converged operating point)
   * - L6
     - About 285 core-minutes for the sign-off
     - Filter and im3 benches split into a calibration netlist and a filter netlist (same
       seeds, same element order for shared devices); the code nets' load as one device a
       bit; xtrtol=7, then 20; loop and cmloop straight to their transient operating point.
       The start-up bench runs the whole circuit from power-up through its calibration at
       every corner, with its own code-margin row
     - runs/filter_split: same code and cutoffs as the whole-circuit deck at the five
       corners (run at 41b6b9a, before the 4 pF on SENSE, and not again; in CI of 60f9790
       the start-up bench's whole-circuit calibration reaches the split bench's code at
       every corner). .ci/run on a clean clone of 60f9790: 109.5 core-minutes of signoff's runs,
       20.7 minutes in all on eight cores
   * - L7
     - im3 at ss_cold converged or not by element order; first operating point only by the
       transient fallback
     - Capbank switch nodes float at 0 V supply; rshunt=1e12 in the whole-circuit benches,
       which share benches/stimulus.sp
     - im3 at ss_cold with the shared file: -102.8 dBc, code 8, first operating point by gmin
       stepping
   * - L8
     - Findings 6, 9, 11 not shown on the circuit
     - See below
     - Finding 6: runs/replica_ac (above). Finding 9: runs/switch_share, -0.041 % at ff_hot
       against 0.2 %, met. Finding 11: runs/replica_path, met with the comparator on SENSE
       (rows 9 and 11 above)
   * - L9
     - One cap_cmim per bit, no match with a drawn array in LVS
     - cells/capbank.sp is the array as drawn, one instance a unit, dummies on one net
     - signoff run signoff/capbank.toml: DRC 0, LVS match, dnl 0.35 LSB at most with
       mismatch; planted wrong-bit fault fails lvs
   * - S2
     - The replica's switch-side capacitance, schematic against extracted
     - Cutoff rows on the extracted array, trim from it
     - replica_ac: 1.506 pF schematic, 1.601 pF extracted at tt and code 48. Every bench of
       signoff/purcal.toml simulates the extracted capbank

Review at the specification's completion
----------------------------------------

The landed design was run at the crossings again with the extracted capbank and with mismatch
samples beyond CI's. Its findings and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Test or run
   * - C1
     - ss, 1.08 V, -40 C with low passives: +1.9 % at 2.2 MHz and +2.3 % at 280 kHz without
       mismatch, both stretch rows missed in every sample
     - The locked ss_cold has low passives and the cutoff rows take 10 samples at every
       corner. The cause was the charge copy's cascode out of saturation behind a PMOS
       steering switch (1.4 to 1.8 % low at ss_cold and ss_hot). The steering switches are
       NMOS, and the trim was centred again at 1.414 pF
     - res_mirror at the five corners (within 0.04 %), the residual split in doc/design.rst,
       and rows fc_2m2, fc_280k and their stretch rows at every corner with 10 samples.
       Filter bench at ss_cold with 10 samples before the sign-off: -0.28 to +0.92 % and
       +0.33 to +1.32 %; at ss_hot -0.97 to -0.01 % and -1.49 to -0.40 %
   * - C2
     - The comparator's offset, 1.5 mV (0.38 %), the largest random term, twice the plan's
       2 mV at 3 sigma; one sample left out of the figure
     - Larger diode loads, latch pair and cross-coupled devices (0.99 mV at tt, 0.93 mV at
       ss_cold, 1.16 mV at ff_hot, against SENSE as built, every sample kept). The sample
       left out was the SR latch's balance point in ngspice's operating point, now skewed to
       a rail. Three further designs did not meet the budget at all three corners without
       adding capacitance to REP
     - res_comparator with 30 samples at three corners (runs/residual/README.rst). Not met:
       the budget of 0.67 mV (sigma) is missed by 0.3 to 0.5 mV. The random terms add to
       0.30 % (sigma) in quadrature, and the stretch rows hold in every sample
   * - C3
     - ``make calibrate`` failed on a fresh clone and did not print the code
     - The target builds the layout first and prints ``code``, ``fc_2m2_hz`` and
       ``fc_280k_hz``
     - .ci/run runs it beside the sign-off and fails if it fails
   * - C4
     - README and datasheet implied one calibration holds the cutoff within 4 % across
       temperature and supply
     - They say it holds where calibrated; recalibrate by RST_N after the die moves; ss_cold's
       passives read best case
     - Documents only, no run

Review of the low-power plan
----------------------------

The plan for the low-power mode, the corners and the drawn blocks was reviewed by reading and
arithmetic before the mode was designed. Its findings and the runs that cover them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Test or run
   * - P1
     - A long rppd string lags its current by RC/6, which neither the kit's model nor the
       calibration sees (about +0.4 % at 2.2 MHz with today's single-device branches)
     - Not yet covered. It belongs to the drawn rarray, whose strings are to be kept short
       and simulated at segment level
     - None yet. The filter decks still simulate each branch as one device
   * - P2
     - A switch in series with the full-power lead adds its Ron and its spread over the
       corners to the lead, and moves the signed-off cutoffs and margins
     - The switch closes a 38 Ohm branch beside 156 Ohm on the summing-node side, where it
       sees no swing, and passes 63 % of Ron's spread. 29 Ohm of the lead sits on the output
       side. The switch is 720 um wide, and its gate takes LPB through 40 kOhm, so its
       channel does not load the summing node at the crossover
     - Filter, loop and cmloop benches at five corners against cbbeec8 (runs/README.rst,
       Low-power phase lead): cutoffs within -0.11 to +0.09 % at 2.2 MHz and -0.02 to
       +0.02 % at 280 kHz, margins within -0.69 to +0.60 degrees. lp_fc at FSEL 0 and 16 at
       every corner with 10 samples
   * - P3
     - The new rows and benches break the CI budget
     - lp_im3 runs in the im3 bench after the full-power tones on the same calibration, the
       filter bench's second netlist takes FSEL 0 and 16 in low power with the response read
       from .noise, and lp_startup and lp_switch share one transient a corner (mode bench).
       The loop bench takes low power in runs of its own, so the Miller fault reruns full
       power alone
     - The per-bench table of runs and times in runs/README.rst and the sums that .ci/run
       prints: CI of 0fc1c06 took 27 min 10 s and 170.9 core-minutes. It first took 37.5
       minutes in the spec stage alone; a mismatch sample now skips the analyses of unsampled
       rows, the loop bench steps at 20 ns, the Miller fault is judged on row pm_tt, and CI
       runs seven at a time (doc/design_notes.rst)
   * - P4
     - A model that kept the full-power lead in low power would read the FSEL 16 cutoff
       about 2 % high, unseen by any row
     - The model bench reads the lead and the summing node of each mode from the integrator
       less its OTA, Ron included, and the OTA's A(s) in each mode
     - Row model_lp_fc. The model bench at tt read 185 Ohm in low power and 985.1 kHz
       against the transistors' 986.2 kHz, -0.11 % (signoff sim, extracted capbank)
   * - P5
     - The plan's crossover and power numbers for the mode disagreed
     - One set of numbers, from runs. The low-power lead is set from gm1's ratio measured at
       the five corners, 3.02 to 3.34
     - benches/blocks/ota_loop.sp at the five corners (gm1 ratio), loop bench at tt (low-power
       crossover 26 to 30 MHz), filter bench at tt (1.66 mW in low power, row lp_power)

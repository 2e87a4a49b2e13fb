Design review
=============

The plan was reviewed before design work by reading and arithmetic. Each finding is kept
below with its failing case, its severity, the fix taken into the design and the test or run
that covers it. Figures are on the schematic, and each names its bench and corner. Runs under
runs/ hold the command that made them and what they printed.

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
     - One control session reads the code back from the logic, holds the code nets at it
       through bench resistors and runs .ac and .noise without parsing again
     - The filter bench prints the code it read back (45 at tt). runs/ac_tran_check compares
       the .ac gain at 2.2 MHz with a transient sine at the held code: RESULT_AC_TRAN
   * - 2
     - Switches at a 0.60 V virtual ground need huge W, and the replica's dummy switch is
       biased unlike them, a 0.55 to 0.8 % error over corners
     - blocking
     - VREF = 0.40 V sets the common mode and the calibration level, PMOS-input OTAs, the
       replica's always-on switch at VREF, every switch sized to its branch
     - Filter bench at ss_cold: Ron/R RESULT_RON_SS. runs/switch_width: RESULT_SWITCH
   * - 3
     - The error amplifier's output cannot reach the drive gate at ff_hot, and the branch
       settles several percent off
     - blocking
     - Drive and copy devices at about 0.3 V overdrive at ss_cold, a headroom column for
       ff_hot, and the comparator referred to the branch voltage itself
     - ealoop at ff_hot: RESULT_EALOOP
   * - 4
     - Power does not close with a 150 MHz crossover and the output load
     - blocking for power
     - Crossover of 100 MHz or more, load of 1 pF a side and 50 kOhm differential
     - Loop bench at codes 0 and 127, output OTA (biquad 2, integrator 2): RESULT_LOOP.
       Power at tt 6.20 mW (filter bench)
   * - 5
     - The plan took the OTA bandwidth term as -f0/ft, while Q enhancement makes it positive
     - major
     - Budget +1.4 %, and the model uses the OTA's measured A(s)
     - Not yet shown: the model is not built. The filter bench puts the 2.2 MHz code
       RESULT_BW above the 280 kHz code at every corner, which has the reviewed sign
   * - 6
     - Charged from its common plate, the replica sees off-switch junctions that the filter
       does not, and a railed code is silent
     - major
     - The replica is the capbank charged from its switch side with its common plate at VSS,
       and CAL_SAT flags codes 0 and 127
     - runs/replica_cap at ss_cold and ff_hot: RESULT_REPCAP. The high-passive 105 C
       crossing was not run
   * - 7
     - Resistor noise rises toward the band edge, so the noise budget is understated
     - major
     - OTA white noise of 4.5 nV/rtHz at 105 C, 88 uVrms budgeted at ff_hot
     - Noise row at ff_hot: RESULT_NOISE (filter bench). The high-rppd 105 C crossing was
       not run
   * - 8
     - The rows need 44 calibrating transients of 3 to 5 minutes, so CI time was undercounted
     - major
     - Attenuation, noise and power come from the filter bench's own calibrating run
     - One ss_cold filter run took RESULT_TIME_SS. The whole sign-off run: RESULT_TIME_ALL
   * - 9
     - Each capbank switch's Ron in series with its unit lowers the 2.2 MHz cutoff, which the
       replica never sees
     - major
     - Ron x C of each bit at most 0.4 ns
     - Ron x C is 0.38 ns a bit at ss_cold (1.6 um per unit at L = 0.13 um). Filter bench at
       ff_hot: RESULT_FF. The share of the phase lead alone was not separated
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
       period. Not yet shown on the circuit: two searches that reach one code by different
       paths were not run

Second review
-------------

Two further cases were found by reading the plan and the specification.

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
     - Row startup (own row in signoff/purcal.toml, every corner): the whole circuit powers
       up with every OTA output held at VDD and its first-stage outputs at VSS, then is
       released. ss_cold: RESULT_STARTUP
   * - S2
     - The replica is charged from the switch side, so plate and wiring capacitance there
       adds to the replica but sits on a virtual ground in the filter. With the schematic
       array the cutoff rows can pass while the drawn one is 2 % off
     - The cutoff rows must run with the extracted capbank, mismatch kept, for the replica
       and all eight filter arrays, with the trim set from that extraction
     - Not built yet: the capbank is not drawn. Listed in signoff/pending

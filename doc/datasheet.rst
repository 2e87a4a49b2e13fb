purcal datasheet
================

purcal is a 4th-order active-RC Butterworth low-pass filter for a receiver's baseband, on
IHP SG13G2. A 6-bit code (FSEL) programs the cutoff from 280 kHz to 3 MHz, and an on-chip
loop calibrates the RC product against the bench clock, so that after a calibration the cutoff
is within 4 % of the programmed value at the temperature and supply where the calibration ran,
anywhere from -40 to 105 C and 1.08 to 1.32 V. The filter is two fully differential
Tow-Thomas biquads (Q = 1.307, then Q = 0.541) at unity DC gain. Each integrator is a
two-stage Miller OTA with resistive common-mode feedback, an rppd resistor array and a 7-bit
cap_cmim capacitor array (capbank).

The calibration charges a replica capbank with a copy of the current that VREF forces
through a replica resistor, for eight clock periods, and a comparator checks the replica's
voltage against the same current through an equal resistor. A 7-bit binary search then sets
the capacitor code (CCODE) that makes RC equal to the charge time, and the same code drives
the filter's eight capbanks. At the lower cutoffs a low-power mode (pin LOWP) runs the
filter's OTAs at about a quarter of their current.

Every figure below names the run that made it, and whether it is from the transistors
(schematic blocks with the extracted capbank), the real-number model, the RTL or the routed
logic.

Block diagram
-------------

::

             FSEL[5:0]                                 CCODE[6:0], CAL_DONE, CAL_SAT
                |                                              ^
  INP/INN --> [ biquad 1, Q 1.307 ] --> [ biquad 2, Q 0.541 ] --+--> OUTP/OUTN
                ^  capacitor code to 4 integrators (8 capbanks)  |
                |                                                |
  VREF --> afc_ea --> afc_mirror drive --> rarray branch (R0)    |
                        | charge and sense copies                |
                        v                                        |
              replica capbank, charged 8 clock periods,          |
              against the sense branch (SENSE, I x R)            |
                        |                                        |
                        v                                        |
              afc_cmp (preamplifier, StrongARM, SR latch) --> afc_sar (CLK, RST_N)

Pins
----

==============  =========  =====================================================================
Pin             Direction  Function
==============  =========  =====================================================================
INP, INN        input      differential input, common mode at VREF
OUTP, OUTN      output     differential output, common mode at VREF
VREF            input      reference and common mode, 0.40 V
IBIAS           input      bias current, 10 uA sourced into the pin
CLK             input      calibration clock, 14.074 MHz
RST_N           input      reset, active low; the calibration starts when it is released
FSEL5..FSEL0    input      cutoff code n, f(n) = 280 kHz x (1 + 12n/77); 44 gives 2.2 MHz
LOWP            input      low-power mode, honoured while FSEL <= 16 (978 kHz) and ignored above
CCODE6..CCODE0  output     capacitor code found by the calibration
CAL_DONE        output     high once the search has ended
CAL_SAT         output     high when the code ended at 0 or 127
VDD, VSS        supply     1.08 to 1.32 V
==============  =========  =====================================================================

Operating conditions
--------------------

The rows below are the conditions that every bench applies. The benches drive each input
through a real source impedance and load each output with its next stage.

=================================  ==========================  =============================
Condition                          Value                       Note
=================================  ==========================  =============================
supply VDD                         1.08 to 1.32 V              1.2 V typical
junction temperature               -40 to 105 C                27 C typical
VREF                               0.40 V                      from the bench
IBIAS                              10 uA                       from the bench
CLK                                14.074 MHz (71.05 ns)       the logic is timed at 50 ns
source impedance                   100 Ohm a side
load                               1 pF and 50 kOhm a side
largest input                      two tones of 100 mV peak    the IM3 condition
                                   differential each
=================================  ==========================  =============================

The benches run at five corners of the kit's models.

=========  ==========  ====================  ======  ======
Corner     MOS         rppd and MIM          VDD     Temp.
=========  ==========  ====================  ======  ======
tt         typical     typical               1.2 V   27 C
ss_cold    slow        best case             1.08 V  -40 C
ff_hot     fast        best case             1.32 V  105 C
ss_hot     slow        worst case            1.08 V  105 C
ff_cold    fast        worst case            1.32 V  -40 C
=========  ==========  ====================  ======  ======

Electrical characteristics
--------------------------

The table is written by ``make datasheet`` from the last whole sign-off (``signoff run``
on signoff/purcal.toml and signoff/capbank.toml in ``.ci/run``). Min and Max are taken over every corner and sample
that the row names, and Typ is the value at tt without mismatch, or the mean of the samples
at tt for a row with samples alone. The filter, im3, loop, cmloop, ealoop and startup
benches simulate schematic blocks with the extracted capbank. The model rows come from the
model bench, the logic rows from the RTL in Icarus, and the flow rows from the routed logic.
Status is signoff's own. It reads "on the schematic" for every row of this configuration,
which is of kind models, although each bench that holds a capbank simulates the extracted
array. The noise row integrates .noise at the calibrated code with the clock stopped, which
is an estimate, because ngspice has no periodic noise analysis and the filter is static once
CAL_DONE is high.

.. include:: characteristics.rst

The uncalibrated spread (row uncal_spread) is the 2.2 MHz cutoff with the code held at 48,
the code that CCODE holds until CAL_DONE. The capbank rows (dnl, dnl_corners and area) are
from signoff/capbank.toml. The drawn capbank is 249.6 x 146.9 um (36,640 um2), and the IP
holds nine of them (eight in the filter, one as the replica). The other blocks are not drawn.

Calibration sequence and timing
-------------------------------

RST_N low holds the search in reset: CCODE holds 48, CAL_DONE and CAL_SAT are low, and the
replica is shorted. After RST_N is released the search runs on CLK as follows.

==========================  ===================  =========================================
Phase                       Clock periods        What happens
==========================  ===================  =========================================
start                       28                   the replica is held in reset while the
                                                 error amplifier and mirror settle
one trial, seven in all     12 each              1 reset, 8 charge, 1 settle, 1 latch and
                                                 1 update period; the bit under test is
                                                 kept when the replica ends above SENSE
done                        at period 112        CCODE takes the result, CAL_DONE rises,
                                                 and CAL_SAT rises at code 0 or 127
==========================  ===================  =========================================

At 14.074 MHz the search takes 112 periods, 7.96 us. CCODE then holds until the next reset.
CCODE does not follow temperature or supply. A code held while the die moves across the
temperature range can leave the cutoff outside 4 %, so pulse RST_N to calibrate again after
the temperature or the supply has moved. FSEL can change at any time without a new
calibration, because the calibrated RC product serves every cutoff code. The replica code
changes on the falling clock edge in the middle of its reset period. The clock may stop and
restart. The logic bench shows that a stop in a charge period moves the code found as the
model's equations predict for the longer charge, and a stop elsewhere leaves it unchanged.

.. image:: curve_calibration.png

The calibration transient at tt (filter bench's calibration deck, extracted capbank): the
trials go 64, 32, 48, 40, 44, 42 and 43, and the search ends on 43 with CAL_DONE 8.92 us into
the run, 112 periods after RST_N is released at 0.96 us.

Cutoff error budget
-------------------

The calibrated cutoff error splits into systematic terms, which move with the corner, and
random terms from mismatch. The systematic terms were split at each corner from the filter
bench's own runs without mismatch (extracted capbank, 2.2 MHz code, trim 1.414 pF), and they
add up to the error that the bench reads. Each random term was taken on its own by mismatch
samples of its block. doc/design.rst gives the splits and the runs in full.

=====================================  ===================  ================================
Term                                   Size                 Run
=====================================  ===================  ================================
quantization, after the trim's half    -0.30 to +0.24 %     residual split, filter bench,
unit rounds the search                 over the corners     five corners
comparator threshold in the search     one code at          residual split, five corners
                                       ss_cold (+0.49 %),
                                       0 elsewhere
replica against filter capacitance     +0.03 to +2.43 %     replica_ac and split.py,
(trim against the replica node)                             extracted, five corners
leakage into the off units             -0.7 to +0.9 %       preset deck, ff_hot
mirror ratio                           within 0.04 %, and   res_mirror, five corners and
                                       0.117 % (sigma)      30 samples at tt
comparator offset                      0.25 % (sigma)       res_comparator, tt, 30 samples
                                                            (0.99 mV; 1.16 mV at ff_hot)
error amplifier                        cancels              SENSE is a copy of the branch
                                                            current, so the branch's error
                                                            (-6.7 to +5.8 mV) is in both
OTA bandwidth, phase lead, switches    -2.72 to -0.62 %     residual split, five corners
and the rest                           (phase lead about
                                       -2.2 % of it)
resistor and capacitor mismatch        0.064 % (replica     res_rc and res_filter, tt
                                       R x C) and 0.08 %
                                       (filter), sigma
=====================================  ===================  ================================

The systematic terms sum to -0.78 % (ss_hot) to +0.42 % (ss_cold) over the five corners at
the 2.2 MHz code, and the 280 kHz code reads -1.27 to +0.99 %. The random terms add to
0.30 % (sigma) in quadrature. The comparator's offset is over the plan's budget of 2 mV at
three sigma (doc/design.rst). The sign-off's 10 mismatch samples at each of the five corners
are in the table of characteristics above (rows fc_2m2 and fc_280k and their stretch rows).

Model and sweep
---------------

The real-number model (model/purcal_model.sv) runs rtl/afc_sar.sv against the replica's
charge and the filter's integrator equations, with every parameter from block simulations
that the model bench runs at the same corner. The model bench's figures at each corner and
the sweep (``make sweep``) are below. The sweep runs the model over the 64 FSEL codes at the
code found, and over the RC product from 0.45 to 1.75 of each corner's in steps of 0.1 LSB,
with a fresh search at every step. Code minus crossing is the code found against the
continuous code where the replica would cross SENSE. The search truncates it (-1 to 0 LSB),
and the trim's half unit turns that into a rounding within 0.5 LSB at every corner.

.. include:: model_sweep.rst

.. image:: curve_sweep.png

Curves
------

.. image:: curve_response.png

Magnitude response at FSEL 0, 44 and 63 at the calibrated code 43, tt. FSEL 0 and 44 are from
the filter bench's .ac and FSEL 63 from a design-time run on the same netlist (``make
curves``). The cutoffs read 281 kHz, 2.21 MHz and 3.05 MHz (sign-off of 0fc1c06).

.. image:: curve_noise.png

Input-referred noise density at FSEL 44, tt, from the filter bench's .noise, 71.2 uV
integrated from 20 kHz to 2.2 MHz.

.. image:: curve_im3.png

Output spectrum with tones at 700 and 800 kHz of 100 mV peak differential each, im3 bench,
tt, extracted capbank.

.. image:: capbank_layout.png

The drawn capbank (``make layout-png``): 127 units of 84 fF in common-centroid order on a
12 x 12 grid with a ring of dummies, the fixed plate as four pieces and the seven switches
below the array.

Low-power mode
--------------

Below 1 MHz the integrators need far less OTA bandwidth than at the 3 MHz code. With LOWP
high and FSEL at most 16 (978 kHz) the search logic raises LP, and all four OTAs of the filter
run at about a quarter of their current. The tail, output-stage and common-mode feedback
currents drop by switching fingers off, and the compensation and the phase lead of each
integrator follow the lower crossover. From FSEL 17 up, LP stays low whatever LOWP says, so no
setting can leave the filter short of bandwidth. For example, LOWP high with FSEL 44 gives the
2.2 MHz cutoff in full power, and a later step to FSEL 16 puts the filter into low power
without any other pin moving.

The mode changes bias only. The capacitor code, the resistor arrays and the calibration side
are the same in both modes, so CCODE holds through a mode change and no new calibration is
needed. LP is decoded from LOWP and FSEL and not registered, so it follows both pins while
RST_N is low, after CAL_DONE and with the clock stopped.

Low-power characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~

The table is written by ``make datasheet`` with the one above, from the same sign-off. The
filter and im3 benches measure low power in the same run as full power, on the same
calibration, with LP held high in the filter netlist, so their rows show the circuit in the
mode and not the logic's gate. The gate itself is checked by the logic bench at every FSEL
code and by the mode bench, which runs the whole circuit with afc_sar driving LP. The noise
row integrates .noise from 20 kHz to the code's programmed cutoff f(n), with the same caveat
as at full power. The power row is the whole supply at FSEL 0 with the calibration done.

.. include:: characteristics_lp.rst

.. image:: curve_lp_response.png

Magnitude response at FSEL 16 in both modes, at the calibrated capacitor code, tt. Both
traces are design-time .ac runs on the netlist of the sign-off's filter bench at tt (``make
curves``), with LP held high for low power. The lower panel is the difference between the
two. The legend gives each mode's cutoff as the run read it.

.. image:: curve_lp_power.png

Supply power of the filter (VDDF) against the cutoff code in both modes, tt, from operating
points of the same design-time runs. The calibration side has its own supply and is not in
this figure. LOWP acts up to FSEL 16, and the dashed line marks FSEL 17, from where the filter
runs in full power whatever LOWP says. The crosses are the filter bench's own figures (FSEL 44
in full power, FSEL 0 in low power), and ``make curves`` fails when a design-time point differs
from them by more than 1 %.

Mode change timing
~~~~~~~~~~~~~~~~~~

The mode bench (benches/mode.sp) runs the whole circuit in one transient with RST_N held low,
so CCODE stays at 48 and no calibration moves the outputs. It first powers up in low power at
FSEL 0 from every OTA output held at VDD, then steps to FSEL 16 and takes LOWP low and high
again.

=========  ===================================================================================
Time       Event
=========  ===================================================================================
0          the supply ramps to VDD in 0.5 us, with LOWP following it and FSEL at 0
1.5 us     every OTA output is released from VDD
4.5 us     FSEL steps from 0 to 16; lp_startup is read over the 100 ns before it
6 us       LOWP falls, and the filter goes to full power
12 us      LOWP rises, and the filter goes back to low power
18 us      end of the run
=========  ===================================================================================

Row lp_startup is the output common-mode error against VREF just before the FSEL step. Row
lp_switch is the change of the output common mode and of the differential output from 5 us
after each LOWP edge to the end of that state, each averaged over 100 ns. Both rows are from
the mode bench at every corner, in the table above. The bench also checks that the filter's
LP pin sits at the level that afc_sar should set in each state.

.. image:: curve_lp_mode.png

Output common mode against VREF, differential output and supply current of the mode bench's
run at tt (``make curves``, from the bench's mode.txt). The dashed lines are the release, the
FSEL step and the two LOWP edges as post.mode reads them from the saved sources.

At each LOWP edge the output common mode dips while the common-mode loop follows the bias
change: by 78.6 mV for 155 ns beyond 10 mV at the fall to full power, and by 81.2 mV for 57 ns
at the rise back to low power. The differential output moves by less than 0.01 uV over the
3 us after either edge (mode bench, tt, sign-off of 0fc1c06, read from its mode.txt).

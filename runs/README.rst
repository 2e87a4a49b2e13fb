Design runs
===========

These runs back the design review and the design notes. None of them is judged by a row.
Each is run from the project's root after ``make corners logic``. A figure is on the
schematic capbank unless its section names the extracted array. Filter cutoffs and noise in
every section before the last were read at .ac operating points that left the OTAs starved
(doc/design_notes.rst), and are kept as the record of their time.

Benches in runs/design.toml run through the sign-off command at one corner::

   signoff sim runs/design.toml BENCH --corner CORNER --samples 0 -j 1 --out build/runs/BENCH.CORNER

The row benches are run the same way from signoff/purcal.toml::

   signoff sim signoff/purcal.toml BENCH --corner CORNER --samples 0 -j 1 --out build/sim_CORNER

Filter bench at the three corners
---------------------------------

``signoff sim signoff/purcal.toml filter --corner C --samples 0``. The wall time is for one
run with one other ngspice run beside it on two cores.

=========  ====  =============  =============  ==========  ========  ======  =========  ======
Corner     Code  2.2 MHz code   280 kHz code   Code 48     Noise     Power   Ron/R      Time
                 error          error          uncal.                        rep./fil.
=========  ====  =============  =============  ==========  ========  ======  =========  ======
ss_cold    8     -1.35 %        -1.60 %        -18.3 %     80.1 uV   4.66    1.21 %     222 s
                                                                     mW      1.28 %
tt         45    -0.27 %        -0.28 %        -1.53 %     87.1 uV   6.19    0.82 %     229 s
                                                                     mW      0.82 %
ff_hot     89    +1.47 %        +1.66 %        +19.4 %     94.9 uV   7.74    0.84 %     229 s
                                                                     mW      0.82 %
=========  ====  =============  =============  ==========  ========  ======  =========  ======

With 10 mismatch samples at ff_hot (``--samples 10 -j 2``, 1290 s for 11 runs) the code
ranged from 86 to 91, the 2.2 MHz error from +0.47 to +2.52 % (sigma 0.58 %) and the 280 kHz
error from +0.89 to +2.60 % (sigma 0.47 %).

The whole CI run (``.ci/run`` on a fresh clone, empty HOME) took 1103 s. Its ``signoff run``
gave the same ff_hot samples, and at ss_cold and tt the 2.2 MHz error ranged from -2.16 to
-0.39 % and from -1.34 to +0.54 %, the 280 kHz error from -2.17 to -0.69 % and from -1.23 to
+0.51 %.

Sign-off time in CI
-------------------

``.ci/run`` on a clean clone of e49a6ee (empty HOME, no ../shared, eight cores, six runs at
a time, ``make calibrate`` beside them) took 26 min 54 s in all, and signoff's runs summed
127.5 core-minutes (1.4 for the capbank, 126.2 for purcal), with the cutoff rows sampled at
all five corners. Each bench's runs and their time, from ``python3 -m purcal.run_time
--benches build/signoff/purcal build/signoff/capbank`` on that run's folders (a planted
fault counts as one run, with the runs of its own sign-off summed under it):

============================  =====  ==========  ===========
Bench                         Runs   Core-min    Longest run
============================  =====  ==========  ===========
filter                        55     67.5        85 s
startup                       5      23.4        316 s
fault ota-miller-half         1      11.6        695 s
im3                           5      9.1         118 s
loop                          10     7.2         54 s
model                         1      2.0         120 s
fault mirror-wide-model       1      1.9         116 s
fault mirror-wide-func        1      1.2         69 s
cmloop                        5      1.1         19 s
capdnl                        40     1.1         3 s
flow                          1      1.1         64 s
drc (capbank)                 1      0.2         12 s
ealoop                        5      0.1         1 s
the other faults, logic,      5      under 0.1   2 s
layout
============================  =====  ==========  ===========

The filter bench's 55 runs are the five corners and 10 mismatch samples at each. Against the
CI of 5806010 it has 20 more runs and took 10 core-minutes less, since its filter deck takes
its first operating point by gmin stepping (oppoint, below).

Earlier, ``.ci/run`` on a clean clone of 5806010 (empty HOME, no ../shared, eight cores, six runs at
a time) took 34.5 minutes in all, and signoff's runs summed 157.1 core-minutes (2.7 for the
capbank, 154.5 for purcal). Of purcal's, the filter bench took 77.5, start-up 29.4, im3 11.1,
loop 8.0, the model bench 3.2 (190 s at tt), the flow 1.4 (85 s), the logic bench under a
second, and the four planted faults 22.4, of which the half-size Miller capacitors took 17.1
(the loop bench at ten corners and codes), the wide mirror copy 1.9 on func_tt and 3.4 on
model_cal. The flow gives OpenROAD two threads, which the count takes as one core: with
its user and system time (about 1.8 core-minutes) the total is 157.5. On two cores the
sign-off would take about 80 minutes.

Before the model, the logic bench and the flow, ``.ci/run`` on a clean clone of 60f9790 took
20.7 minutes in all, and signoff's runs summed 109.5 core-minutes (1.6 for the
capbank, 107.9 for purcal). The filter bench took 95 s at ss_cold on the extracted array,
45 s of it in the calibration transient, with five other runs beside it, and 78 to 101 s at
the other corners. The same run on 58041c5 took 22.6 minutes and 118.2 core-minutes, with
the same figures in every row.

Cutoff from .ac against a transient sine (ac_tran_check)
--------------------------------------------------------

The whole circuit calibrates, the code read back is held on the code nets, and the gain at
2.2 MHz is taken from .ac and from a transient sine of 50 mV peak over 11 whole periods after
the filter has settled. At the cutoff 0.17 dB of gain is 1 % of cutoff.

At tt the loop read back code 45. The .ac gain at 2.2 MHz was -3.2896 dB and the transient
gain -3.2938 dB, 0.0042 dB apart, which is -0.025 % of cutoff (419.8 s for the whole run).

Switches twice as wide (switch_width)
-------------------------------------

``runs/switch_width/run.sh CORNER CELL...`` copies the project to build/, doubles the width,
junction areas and perimeters of every NMOS switch in the named cells (runs/switch_width/widen.py),
and runs the filter bench there. It is run with the rarray switches alone, which holds
finding 2 to Ron, and with the capbank switches as well.

Change of the filter bench's figures against the runs above:

=========================  =======  ===========  ============  ==============
Switches twice as wide     Corner   Code         2.2 MHz code  Uncalibrated
=========================  =======  ===========  ============  ==============
rarray                     ss_cold  8 to 10      -0.22 %       +0.60 %
rarray                     ff_hot   89 to 90     +0.16 %       +0.65 %
rarray and capbank         ss_cold  8 to 7       +1.32 %       +0.67 %
rarray and capbank         ff_hot   89 to 81     +3.66 %       +0.73 %
=========================  =======  ===========  ============  ==============

Ron/R fell from 1.21 to 0.54 % in the replica and from 1.28 to 0.56 % in the filter at
ss_cold. Calibration removes most of the rarray switches' Ron, and what is left is within one
code step (0.5 % at code 8). Wider capbank switches, though, move the calibrated cutoff by
far more, through the replica node's switch capacitance and, at ff_hot, the off switches'
leakage, neither of which the fixed trim follows.

Replica capacitance against the capbank (replica_cap)
-----------------------------------------------------

Each code is charged twice from the calibration block as the search logic drives it, the
second time with 0.5 pF more on the replica node. That gives the node's whole capacitance
(crep) and its charge (q) without taking the mirror as ideal. The capbank's own capacitance
(cbank) is taken by .ac in its filter use, against a virtual ground at VREF, and qideal is
the charge that the branch current gives in 568.4 ns.

Capacitance in pF and charge in pC, with the design as it stands:

=========  ====  =======  =======  =======  =======  =======
Corner     Code  cbank    crep     extra    q        qideal
=========  ====  =======  =======  =======  =======  =======
ss_cold    0      13.359   13.846    0.487    5.698    5.696
ss_cold    48     16.904   17.404    0.500    5.664    5.714
ss_cold    127    22.738   23.472    0.734    5.675    5.726
tt         0      12.149   12.632    0.484    6.299    6.301
tt         48     15.374   15.904    0.530    6.275    6.317
tt         127    20.680   21.508    0.828    6.311    6.333
ff_hot     0      10.939   11.726    0.787    6.768    6.973
ff_hot     48     13.843   14.560    0.717    6.827    6.995
ff_hot     127    18.622   19.499    0.877    7.015    7.011
=========  ====  =======  =======  =======  =======  =======

The extra capacitance grows with the code by about 2 to 3 fF a unit at ss_cold and tt, because
the switched-in units' switch junctions charge with the replica. Against code 0 it moves the
replica by +0.07 % and +1.05 % of its capacitance at codes 48 and 127 at ss_cold, and by
-0.49 % and +0.46 % at ff_hot, so the 0.4 % that finding 6 asks for is missed at code 127. At
ff_hot the charge falls 2.9 % short of qideal at code 0 and 2.4 % at code 48, the off switches'
leakage into the off units. The trim of 0.652 pF was set from an earlier run of this deck at
tt (0.618 pF at code 48, with the capbank's first fixed plate).

Comparator decision at the replica (decision)
---------------------------------------------

The calibration block charges the replica at codes 46 to 51 and clocks the comparator as the
search logic does. It runs once with the code set 100 ns before the reset opens and once with
the code set on the same edge, as the first search logic did.

Replica voltage minus branch voltage just before the latch, at tt, with the design as it
stands. Every decision was 0 (clear the bit).

====  ===================  ===================
Code  Code set early (mV)  Code set on the edge
====  ===================  ===================
46    -0.35                -8.65
47    -2.13                -10.32
48    -3.72                -11.84
51    -8.92                -16.70
====  ===================  ===================

Setting the code on the edge that opens the reset lowers the replica by 8.3 mV, about four
codes. The search logic now sets it half a period before that edge.

Error-amplifier loop (ealoop)
-----------------------------

``signoff sim signoff/purcal.toml ealoop --corner C``, with the 10 pF compensation capacitor:

=========  ===========  ==============  ============  ==============
Corner     DC gain      Branch - VREF   Crossover     Phase margin
=========  ===========  ==============  ============  ==============
ss_cold    30.1 dB      -4.72 mV        1.14 MHz      62.1 deg
tt         30.9 dB      -0.43 mV        1.02 MHz      66.5 deg
ff_hot     31.0 dB      +4.33 mV        0.87 MHz      71.0 deg
=========  ===========  ==============  ============  ==============

Without the capacitor the crossover was 2.8 to 3.6 MHz with 27 to 39 degrees.

OTA with an ideal stand-in (ota_gain_effect)
--------------------------------------------

``runs/ota_gain_effect/run.sh CORNER CODE`` runs the filter at FSEL 0 with a forced capacitor
code, once with the transistor OTA and once with a high-gain stand-in. It was made with the
first OTA and the first rarray wiring, at the codes that the loop reached then, and showed that the OTA's
finite gain moved the 280 kHz cutoff by at most 1 %, so the ff_hot error of that time lay
elsewhere.

=========  ====  ==============  ==============
Corner     Code  Transistor OTA  Stand-in
=========  ====  ==============  ==============
ss_cold    8     276.6 kHz       276.7 kHz
tt         45    279.3 kHz       280.7 kHz
ff_hot     116   259.4 kHz       262.0 kHz
=========  ====  ==============  ==============

Crossings (crossings.toml)
--------------------------

``signoff sim runs/crossings.toml BENCH --corner C --samples 0 -j 1 --out build/x/BENCH_C``
runs the sign-off's benches at five corners outside the locked five: ff_hot_lowv (ff, 1.08 V,
105 C, bcs), sf_hot_wcs (sf, 1.08 V, 105 C, wcs), ff_cold_hiv_bcs (ff, 1.32 V, -40 C, bcs),
fs_cold_wcs (fs, 1.08 V, -40 C, wcs) and fs_hot_hiv_bcs (fs, 1.32 V, 105 C, bcs). The benches
were startup, filter, im3, loop, cmloop and ealoop, four runs at a time, on the design of 7ef1829
(NMOS steering, trim 1.414 pF, comparator of cells/afc_cmp.sp), extracted capbank. ss with
low passives at -40 C is now the locked ss_cold.

===============  ====  ==========  ==========  ========  ==========  ========  ========  ========  =========
Corner           Code  2.2 MHz     280 kHz     Noise     IM3         pm        cm_pm     ea_pm     Start-up
===============  ====  ==========  ==========  ========  ==========  ========  ========  ========  =========
ff_hot_lowv      78    -0.02 %     +0.38 %     77.8 uV   -82.0 dBc   70.2 deg  63.3 deg  75.6 deg  12.0 mV
sf_hot_wcs       13    -0.80 %     -1.20 %     83.1 uV   -85.5 dBc   72.5 deg  74.4 deg  73.0 deg  7.2 mV
ff_cold_hiv_bcs  84    +0.49 %     +1.14 %     59.5 uV   -103.0 dBc  64.6 deg  74.8 deg  65.6 deg  0.58 mV
fs_cold_wcs      17    -0.74 %     -0.79 %     64.8 uV   -103.9 dBc  70.7 deg  80.5 deg  65.0 deg  2.7 mV
fs_hot_hiv_bcs   79    +0.16 %     +0.50 %     78.0 uV   -83.8 dBc   70.3 deg  64.6 deg  74.6 deg  11.9 mV
===============  ====  ==========  ==========  ========  ==========  ========  ========  ========  =========

The pm column is the lowest of the loop bench (code 127 at every crossing), from a rerun
after the loop bench's own copy of the trim was brought to 1.414 pF, and the start-up
column the output common-mode error after start-up. Power was 5.39 to 7.48 mW (7.48 mW at
ff_cold_hiv_bcs) and attenuation at 8 MHz 45.0 to 46.3 dB. The start-up bench's whole-circuit
calibration reached the filter bench's code at every crossing (startup_code_margin 49, 13, 43,
17 and 48 codes from the rail). Every row holds, the stretch rows too.
Replica node by small signal (replica_ac)
-----------------------------------------

``signoff sim runs/design.toml replica_ac --corner C`` holds the replica node at 0.2 V,
mid-ramp, with the reset open and the mirror steered to it, and reads its capacitance at
1 MHz at nine codes, against the capbank's own capacitance in its filter use. The charge-run
method of replica_cap overstates the slope at high codes, where the 0.5 pF step moves the
replica by only a few millivolts.

Extra capacitance of the replica node over the capbank, pF:

===============================  ========  ========  ========  ========
Case                             code 0    code 48   code 127  slope
===============================  ========  ========  ========  ========
schematic, no dummies, tt        0.603     0.735     0.955     2.8 fF
schematic, dummies 1.65x, tt     1.506     1.506     1.512     0.0 fF
schematic, dummies, ss_cold      1.397     1.400     1.409     0.1 fF
schematic, dummies, ff_hot       1.556     1.556     1.558     0.0 fF
extracted, dummies, preset, tt   1.596     1.601     1.610     0.1 fF
extracted, ss_cold               1.488     1.497     1.514     0.2 fF
===============================  ========  ========  ========  ========

Finding 6 asked for the replica within 0.4 % of the capbank over the codes; the extracted
array holds 14 fF at tt and 26 fF at ss_cold, 0.06 and 0.1 % of the node. The trim is the
extracted tt figure plus half a unit, 1.645 pF. The extra capacitance is MOS and junction
capacitance that does not follow the MIM corner, while the trim is a MIM and does, which is
the largest systematic term left (doc/design.rst).

Random terms of the calibrated cutoff (residual)
------------------------------------------------

``signoff sim runs/design.toml res_NAME --corner tt --samples 30 -j 2`` runs each block alone
with the kit's mismatch, 30 fixed-seed samples.

=================================  =================  ==================  ==================
Term                               Deck               Sigma               Cutoff, sigma
=================================  =================  ==================  ==================
comparator offset, first latch     comparator.sp      2.7 mV              0.68 %
comparator offset, 8 um2 latch     comparator.sp      1.5 mV              0.38 %
pair
mirror ratio                       mirror.sp          0.10 %              0.10 %
mirror ratio, charge copy against  mirror.sp          0.118 %             0.118 %
sense copy
replica branch R x replica C       rc.sp              0.064 %             0.064 %
filter at a held code (the four    filter_fixed.sp    0.08 %              0.08 %
integrators and their arrays)
comparator offset against SENSE    comparator.sp      0.99 mV             0.25 %
as built, cell of f8f4ab3
mirror ratio, NMOS steering        mirror.sp          0.117 %             0.117 %
=================================  =================  ==================  ==================

The first two comparator sigmas leave out one sample (the same seed in both runs) whose
output was high at the first latch of the ramp. That was the SR latch's balance point in the
operating point, not a wrong decision (runs/residual/README.rst), and the bench against SENSE
as built keeps every sample. Its figures at three corners and the three designs tried after
it are in runs/residual/README.rst. The four terms add in quadrature to 0.71 % with the first
latch pair, to 0.41 % with the 8 um2 one, and to 0.30 % with the cell in place.

rc.sp first read R at the replica's mid-ramp bias of 0.2 V, where the operating point falls
back on ngspice's transient operating point. That point read R 2.5 % low at tt (34.91
against 35.82 kOhm) and the R x C sigma as 0.17 %. R is now read with the switch side at
0 V, where Newton converges, and C at 0.2 V as before.

Filter bench, split, extracted capbank
--------------------------------------

``signoff sim signoff/purcal.toml filter --corner C --samples 0 -j 1``, extracted capbank,
operating points of .ac and .noise from rest at the full supply, trim 1.379 pF. About 4 to
4.5 minutes a run with six other runs beside it.

=========  ====  ============  ============  ==============  ========  ========
Corner     Code  2.2 MHz       280 kHz       Uncalibrated    Noise     Power
=========  ====  ============  ============  ==============  ========  ========
tt         44    +0.01 %       +0.10 %       -2.10 %         70.9 uV   6.30 mW
ss_cold    17    -0.90 %       -0.97 %       -18.6 %         65.2 uV   5.19 mW
ff_hot     79    +0.14 %       +0.62 %       +18.2 %         77.3 uV   7.34 mW
ss_hot     10    +1.70 %       +1.12 %       -20.8 %         83.7 uV   5.34 mW
ff_cold    18    -0.95 %       -0.83 %       -18.0 %         64.1 uV   7.46 mW
=========  ====  ============  ============  ==============  ========  ========

With the first trim (1.645 pF) and the same operating points the cutoffs were -1.66 and
-1.64 % at tt, -2.84 and -2.91 % at ss_cold, -1.26 and -0.85 % at ff_hot, -0.52 and -1.02 %
at ss_hot and -2.88 and -2.77 % at ff_cold. Before that, the .ac and .noise operating
points came from optran with a source ramp, which left IBIAS at 0.165 V and the OTAs
starved. The 2.2 MHz code then read 0.7 to 1.9 % above the 280 kHz code, and the noise 5 to
12 uVrms high (79.1 against 70.9 uVrms at tt).

Replica charge after two histories (replica_path)
-------------------------------------------------

``signoff sim runs/design.toml replica_path --corner C --samples 0 -j 1`` drives the
calibration block with the search logic's timing (rtl/afc_sar.sv) through two steps: a trial
of 126 or of 1, then a trial of code k. It reads the replica 1 ns before the second latch,
and a third run of k + 1 after the trial of 1 gives one code step. Review finding 11 asks for
two histories within 0.1 mV. Extracted capbank.

===========================  ======  ================  ===============  ==========  ===========
Case                         k       after 126 (mV)    after 1 (mV)     step (mV)   apart
===========================  ======  ================  ===============  ==========  ===========
comparator on BRANCH, tt     10      497.137           499.078          3.157       -1.941 mV
                             43      400.567           402.136          2.256       -1.569 mV
                             97      305.999           307.197          1.320       -1.198 mV
comparator on SENSE, tt      10      497.600           497.631          3.169       -0.031 mV
                             43      400.450           400.474          2.260       -0.024 mV
                             97      305.683           305.704          1.315       -0.021 mV
comparator on SENSE, ff_hot  10      607.955           608.043          3.760       -0.088 mV
                             43      490.168           490.242          2.751       -0.074 mV
                             97      374.051           374.109          1.624       -0.058 mV
===========================  ======  ================  ===============  ==========  ===========

With the comparator on BRANCH the two histories were 0.6 to 0.9 of a step apart. Two
single runs at tt, code 43, told the cause: with the comparator's other input on VREF they
ended 0.005 mV apart, and with 100 kOhm and 1 pF between BRANCH and the comparator 1.66 mV
apart (doc/design_notes.rst). The same deck with trtol 20 moved every level by 0.003 to
0.006 mV against the default 7.

Capbank switches' share of the 2.2 MHz cutoff (switch_share)
------------------------------------------------------------

``python3 runs/switch_share/run.py FOLDER`` runs the filter bench's filter deck again in the
run folder of one filter bench run, at its code: as built, with every capbank NMOS switch
four times as wide, with the integrators' 58 Ohm phase-lead resistors shorted, and with a
resistor of its own Ron in series with the unit side of every switch finger. The series
resistors double every bit's Ron and add no capacitance, so their change is the switches'
whole Ron share. The wider switches also add junction and channel capacitance at the virtual
ground and on the units' nodes, and 4/3 of their change counts that capacitance as Ron.
Review finding 9 asks for Ron x C of at most 0.4 ns a bit and a 0.2 % share at ff_hot.

The Ron of each finger comes from a DC deck of the capbank's fingers alone at the corner,
gate at VDD and both channel ends at 0.40 V, 1 mV apart. Ron x C takes 90 fF a unit. Bit 0
has one 2 um finger on one unit and every other bit one 4 um finger for two units, so bits 1
to 6 share one time constant. Run on the filter bench folders of the clean-clone CI of
41b6b9a (extracted capbank, trim 1.512 pF, no mismatch); the as-built figures equal the CI's.

=======  ====  ========  ===========  =========  ===========  ===========  ==========  ===========
Corner   Code  As built  Ron doubled  Ron share  4x wide,     Lead share   Ron x C,    Ron x C,
                                                 4/3 share                 bit 0       bits 1 to 6
=======  ====  ========  ===========  =========  ===========  ===========  ==========  ===========
ff_hot   79    -0.575 %  -0.616 %     -0.041 %   -0.355 %     -2.179 %     0.055 ns    0.052 ns
tt       42    +0.255 %  +0.208 %     -0.047 %   -0.321 %     -2.221 %     0.088 ns    0.079 ns
ss_cold  15    -0.302 %  -0.371 %     -0.069 %   -0.256 %     -2.221 %     0.317 ns    0.263 ns
ss_hot   9     +1.351 %  +1.319 %     -0.032 %   -0.315 %     -1.950 %     0.212 ns    0.184 ns
ff_cold  17    -1.228 %  -1.242 %     -0.013 %   -0.166 %     -2.186 %     0.049 ns    0.046 ns
=======  ====  ========  ===========  =========  ===========  ===========  ==========  ===========

The switches' Ron lowers the 2.2 MHz cutoff by 0.041 % at ff_hot and by at most 0.069 % (at
ss_cold), and Ron x C stays below 0.4 ns at every bit and corner, so finding 9 is met. The
-0.355 % first recorded at ff_hot from the wider switches was mostly their capacitance. The
phase-lead resistors lower the cutoff by 1.95 to 2.22 %, against the OTAs' finite bandwidth,
which raises it.

The DC deck puts the channel at 0.40 V, while the virtual grounds sat at 0.388 to 0.392 V at
ff_hot and 0.402 to 0.403 V at ss_cold. At those two corners the Ron of on fingers in two
integrators was also read at 2.2 MHz from the Ron-doubled deck, run again up to its first
.ac, as the real part of the finger's voltage over its resistor's current. It came within
3 % of the DC figure, which moves the share by less than 0.002 %.

Filter bench with the comparator on SENSE
-----------------------------------------

``signoff sim signoff/purcal.toml filter --corner C --samples 0 -j 1``, extracted capbank,
no mismatch, calibration deck at trtol 7, filter power read at the operating point.

=========  ====  ======================  ======================  ======================
Corner     Code  trim 1.379 pF           trim 1.560 pF           trim 1.512 pF
                 2.2 MHz / 280 kHz       2.2 MHz / 280 kHz       2.2 MHz / 280 kHz
=========  ====  ======================  ======================  ======================
tt         42    +1.17 / +1.18 %         -0.06 / +0.02 %         +0.26 / +0.36 %
ss_cold    15                            -0.67 / -0.74 %
ff_hot     79                            -0.83 / -0.39 %
ss_hot     9                             +0.94 / +0.47 %
ff_cold    17                            -1.57 / -1.48 %         -1.23 / -1.12 %
=========  ====  ======================  ======================  ======================

With the comparator on BRANCH and the 1.379 pF trim the codes were 44, 17, 79, 10 and 18
(filter bench in CI). The search had been biased low by about 1.1 % at tt, where the code
fell by two. The 1.512 pF trim centres the corners' range instead of tt. The same run at
ff_cold gave ea_pm 62.6 degrees, against 58.9 with the comparator's input pair on BRANCH.

Operating point and time step of the filter bench
-------------------------------------------------

In the run folders above, the filter deck was run by hand with optran to 1.5 us instead of
3 us. At tt (code 42) and ss_cold (code 15) every figure of the 2.2 MHz code (cutoff,
uncalibrated cutoff, noise, filter power) came out the same to five digits, while the 280 kHz
cutoff moved by -0.009 % (tt) and -0.036 % (ss_cold): at that code the filter's envelope
decays with a time constant of about 1.5 us. The bench now takes 1.5 us at the 2.2 MHz code
and 3 us at the 280 kHz code; a filter bench run at tt then reproduced the hand-run figures
(+0.255 and +0.356 %, code 42). About 5 s of each operating point is taken before optran's
transient starts, whatever its length.

The calibration deck at trtol 20 instead of 7 gave the same code at all five corners (42,
15, 79, 9, 17) and the same error-amplifier offset to the five digits printed, with 8,048 to 9,133 time
points against 10,264 to 11,367, and took 57 s against 71 s at tt on one core.

Last trials of the search at tt
-------------------------------

The filter bench's calibration deck at tt (the calibration.sp that the filter bench wrote at
tt in the clean-clone CI run of 41b6b9a, build/signoff/purcal/spec/filter/tt), run again by
hand with the replica, SENSE, LATCH, CMP and the replica code saved and written by wrdata. Replica minus SENSE 1 ns before each latch, and CMP after it:

====  ============  ===
Code  Rep. - SENSE  CMP
====  ============  ===
64    -42.87 mV     0
32    +28.31 mV     1
48    -10.37 mV     0
40    +7.39 mV      1
44    -1.90 mV      0
42    +2.43 mV      1
43    +0.35 mV      0
====  ============  ===

The replica crosses SENSE near code 43.16, and the search ends on 42 because code 43 was
cleared with the replica 0.35 mV above SENSE, where the comparator alone with ideal inputs
trips at +0.10 mV (res_comparator, tt, no mismatch). At the latch edge SENSE falls by 5.1 mV
within 0.5 ns and recovers over about 5 ns, while the replica, 24 pF, falls by 0.27 mV. Why
the threshold in the transient sits above +0.35 mV is not yet found. With 10 pF added on
SENSE (an analysis run only) the same trial read +0.08 mV and was also cleared, and the code
was again 42.

The same run with the preamplifier's outputs saved: 1 ns before each latch PN - PP follows
the input with a gain of about -2.9 and crosses zero near +0.04 mV at the input. At code 43 it
read -0.89 mV (replica above) and the latch still gave 0, while at code 42 (-6.82 mV) it gave
1. The threshold thus sits in the StrongARM latch and its output stages, near 1 mV at the
preamplifier's outputs in the transient. In res_comparator the latch fires every period after
a run of 0 decisions; in the search it fires once a step, here after a 1. Which of the two
moves its threshold was
run afterwards (residual/latch, below): neither does, and the impedance of SENSE does.

Trials at the five corners (residual/trials.py)
-----------------------------------------------

``python3 runs/residual/trials.py FOLDER`` runs the calibration deck of one filter bench run
again in FOLDER/trials with the trials saved, and splits the calibrated 2.2 MHz cutoff error.
The step is one code in percent of cutoff, the cutoff taken as 1/(a + code) through the .ac
runs at the found code and at code 48. The exact code is where the filter would sit at
2.2 MHz, and the crossing is where the replica crosses SENSE between the nearest trials of
either sign. The error splits into the replica against the filter, step x (exact - crossing +
0.5), since the trim's half unit makes an ideal search round; the rounding of a comparator
that trips at zero, step x (crossing - 0.5 - floor(crossing)); and the comparator's threshold
in the transient, step x (floor(crossing) - code).

First run on the filter bench folders of the clean-clone CI of 41b6b9a (trim 1.512 pF,
nothing on SENSE but its wiring), no mismatch:

=========  =====  ========  ========  =========  ===================  =========  =========  =========
Corner     Code   Step      Exact     Crossing   Last trials,         Error      Replica    Threshold
                                                 replica - SENSE                 against    in the
                                                                                 filter     transient
=========  =====  ========  ========  =========  ===================  =========  =========  =========
tt         42     0.547 %   42.47     43.16      43: +0.35 mV, 0      +0.255 %   -0.105 %   +0.547 %
ss_cold    15     0.714 %   14.58     16.12      16: +0.31 mV, 0      -0.302 %   -0.746 %   +0.714 %
ff_hot     79     0.491 %   77.83     79.75      79: +1.93 mV, 1      -0.575 %   -0.695 %   0
ss_hot     9      0.745 %   10.81     10.41      10: +1.07 mV, 0      +1.351 %   +0.674 %   +0.745 %
ff_cold    17     0.692 %   15.23     17.55      17: +1.62 mV, 1      -1.228 %   -1.261 %   0
=========  =====  ========  ========  =========  ===================  =========  =========  =========

At tt, ss_cold and ss_hot a trial with the replica 0.31 to 1.07 mV above SENSE was cleared, so
the comparator's threshold in the transient cost one code there (residual/latch, below).

With the 4 pF MIM on SENSE, run on the folders of ``signoff sim signoff/purcal.toml filter
--corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0 -j 5``, extracted capbank, first with the
trim at 1.512 pF and then at 1.465 pF:

=========  =====  =========  ===================  =============  =========  =========  =========
Corner     Code   Crossing   Last trials,         Error,         Error,     Replica    Rounding
                             replica - SENSE      1.512 pF       1.465 pF   against
                                                                            filter,
                                                                            1.465 pF
=========  =====  =========  ===================  =============  =========  =========  =========
tt         42     42.79      43: -0.44 mV, 0      +0.255 %       +0.573 %   +0.416 %   +0.157 %
ss_cold    15     15.82      16: -0.64 mV, 0      -0.302 %       +0.067 %   -0.159 %   +0.226 %
ff_hot     79     79.57      79: +1.46 mV, 1      -0.575 %       -0.324 %   -0.357 %   +0.033 %
ss_hot     10     10.26      10: +0.65 mV, 1      +0.548 %       +0.947 %   +1.128 %   -0.181 %
ff_cold    17     17.22      17: +0.64 mV, 1      -1.228 %       -0.880 %   -0.685 %   -0.195 %
=========  =====  =========  ===================  =============  =========  =========  =========

No search lost a code to the threshold. Every crossing moved down by 0.3 to 0.4 of a code,
because SENSE now sits 0.8 mV higher at the latch: it moves by 13 mV over a step, from the
preset and reset to the end of the charge, and with 4 pF it follows more slowly. The codes at tt and ss_cold
stayed, and ss_hot's rose from 9 to 10. The trim of 1.465 pF centres the five corners, -0.880
to +0.947 %. The same run at tt with 10 mismatch samples gave -0.16 to +1.27 % (codes 41 to
43), where the CI of 41b6b9a gave -0.30 to +1.46 %.

Comparator threshold in the search (residual/latch)
---------------------------------------------------

The decks in runs/residual/latch run the comparator (cells/afc_cmp.sp) with the search's latch
pattern at tt, without mismatch, from a build folder::

   mkdir -p build/runs/latch && cp build/spice/.spiceinit build/runs/latch
   cd build/runs/latch && ngspice -b ../../../runs/residual/latch/DECK.sp
   python3 ../../../runs/residual/latch/decisions.py DECK.txt

array1_pncap.sp takes the cell with 0.5 pF on PN and PP, which pncap.patch makes in the same
folder::

   patch -s -o afc_cmp_pncap.sp ../../../cells/afc_cmp.sp ../../../runs/residual/latch/pncap.patch

IB comes from cells/bias.sp and LATCH passes through sg13g2_buf_1. Each deck steps through 61
pairs of trials of 12 periods each, a previous trial and then a test trial at x, which rises
by 0.02 mV a pair. The input changes at the start of period 1 and LATCH rises at the start of
period 10, as in rtl/afc_sar.sv, at a common mode of 0.40 V. The threshold is the smallest x
above which every test trial gave 1. A deck takes about a minute, every.sp 3.7 minutes.

=================  ===========================  ===============  ========================  =========
Deck               LATCH                        Previous trial   Inputs                    Threshold
=================  ===========================  ===============  ========================  =========
every.sp           every period, half a period  x itself         ideal                     0.04 mV
half1.sp           once a step, half a period   +2.43 mV, 1      ideal                     0.02 mV
step1.sp           once a step, whole period    +2.43 mV, 1      ideal                     0.02 mV
step0.sp           once a step, whole period    -1.90 mV, 0      ideal                     0.00 mV
sense1.sp          once a step, whole period    +10 mV, 1        INN 36.15 kOhm, 30 fF     6.86 mV
sense1c.sp         once a step, whole period    +10 mV, 1        as sense1, INP on 24 pF   6.82 mV
array1.sp          once a step, whole period    +2.43 mV, 1      INN on the sense branch   1.64 mV
array0.sp          once a step, whole period    -1.90 mV, 0      as array1                 1.64 mV
array1_pncap.sp    once a step, whole period    +2.43 mV, 1      as array1, 0.5 pF on PN   0.04 mV
                                                                 and PP
array1_csense.sp   once a step, whole period    +2.43 mV, 1      as array1, 4 pF MIM on    0.26 mV
                                                                 SENSE
array0_csense.sp   once a step, whole period    -1.90 mV, 0      as array1_csense          0.26 mV
=================  ===========================  ===============  ========================  =========

rth.sp gives the sense branch as 35.82 kOhm at DC, 36.15 kOhm in small signal and 0.55 pF at
1 GHz. On the array decks INP - INN is 0.02 mV less than x. An ideal 2, 4 and 8 pF capacitor on
SENSE in array1.sp gave 0.44, 0.26 and 0.16 mV.

The clocking and the previous decision move the threshold by 0.04 mV at most, and the source
impedance of INN moves it. When LATCH rises, the StrongARM input pair turns on and takes its
channel charge from PN and PP, which fall by 240 mV (0.57 to 0.33 V) within 0.5 ns. The
preamplifier's input pair couples that onto both inputs through its gate-drain capacitance.
INP, on an ideal source or 24 pF, holds, while INN on the sense branch falls 5.4 mV, as SENSE
did in the search. PP then falls further than PN, so at x = +0.40 mV PN - PP turned from
-1.1 mV to +4.7 mV within 0.5 ns and the latch decided 0.

0.5 pF on PN and PP (pncap.patch) brings the kick to 52 mV, but in
the whole search at tt it slowed the preamplifier's outputs from about 2 to 18 ns, so they lagged
SENSE by 0.65 mV, and the replica ended its charge 2.2 to 3.6 mV higher at every trial, since
TAIL was 76 mV from its settled value when the reset released the replica. It was not kept. The
4 pF MIM on SENSE (design/calibration.sp, XCSN) was kept: its time constant with the branch,
about 160 ns, is short against the eleven periods from one latch to the next.

Schematic capbank against the extracted array
---------------------------------------------

``signoff sim signoff/purcal.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot,ff_cold --samples 0
--schematic -j 6`` for every bench of signoff/purcal.toml at 262bd4c, the capbank from
cells/capbank.sp instead of its extraction, no mismatch. The extracted figures are those of
the CI of 58041c5 (same circuit). The trim is set for the extracted array, so the schematic
array, without the bit lines' 6 fF a unit, finds higher codes.

=========  ==============  ==============  ==========================  ==========================
Corner     Code,           Code,           2.2 / 280 kHz error,        2.2 / 280 kHz error,
           schematic       extracted       schematic                   extracted
=========  ==============  ==============  ==========================  ==========================
tt         49              42              +0.08 / +0.13 %             +0.57 / +0.66 %
ss_cold    19              15              -0.76 / -0.88 %             +0.07 / +0.03 %
ff_hot     89              79              -0.62 / -0.21 %             -0.32 / +0.14 %
ss_hot     13              10              +0.56 / +0.08 %             +0.95 / +0.48 %
ff_cold    21              17              -1.34 / -1.30 %             -0.88 / -0.76 %
=========  ==============  ==============  ==========================  ==========================

The other rows on the schematic array: attenuation at 8 MHz 45.56 dB at least, noise
83.8 uVrms at most (ss_hot), IM3 -81.7 dBc at worst (ff_hot), OTA phase margin 69.2 degrees
at least (ff_cold, code 127), common-mode loop 64.8 degrees, error-amplifier loop 62.6
degrees, power 7.47 mW at most (ff_cold), start-up common-mode error 12.1 mV at most (ff_hot),
and a code 13 codes from the rail at least (ss_hot), in the filter bench and the start-up
bench alike.

Model bench and sweep at five corners (make sweep)
--------------------------------------------------

``make -j4 sweep`` ran the model bench through ``signoff sim signoff/purcal.toml model
--corner C --samples 0 -j 1`` at each corner (extracted capbank), four corners at once on
eight cores, 3.3 to 3.4 minutes each, then model/purcal_sweep.sv in Icarus on each corner's
parameter package: 2.6 minutes at tt alone, then 4.3 to 5.0 minutes for each of the other
four side by side. The tt package is the one of the model bench run at tt below. The table is
doc/model_sweep.rst and the plot doc/curve_sweep.png.

The model bench at tt on its own (``signoff sim signoff/purcal.toml model --corner tt
--samples 0 -j 1``) took 3.3 minutes: the block decks about 1 minute (replica 37 s, comparator
13 s, capbank 8 s, OTA 4 s), the model in Icarus under a second, and the transistors'
calibration and filter .ac the rest. It read code 42 from the model and from the transistors,
2.2204 MHz against 2.2126 MHz (+0.35 %), and the model's own error +0.92 %.

A first sweep from 0.60 to 1.60 of each corner's RC product did not reach code 127 at
ss_cold, ss_hot and ff_cold, where the corner's own RC product is high, so the sweep now runs
from 0.45 to 1.75.

The logic bench (``python3 -m purcal.logic_bench``) takes under a second, and the flow
(``python3 flow/run_flow.py``) 80 to 90 s of wall time with two threads for OpenROAD.

IM3 on the transient's own samples
----------------------------------

``signoff sim signoff/purcal.toml im3 --corner C --samples 0 -j 1 --out build/im3_C`` on
f64f68b (schematic blocks, extracted capbank, PMOS steering in the mirror). The deck's
transient has TMAX at its 5 ns step, and at every corner below each step after 0.62 us was
5 ns up to the short last one at 14 us. The 10 us window from 4 us therefore holds 2000
samples on one grid, which starts a few ns after 4 us, and the tones are taken from those
samples as they are. The resampled column is the earlier measurement on the same samples,
which interpolated them linearly onto 4002 points from 4 us. The time is the wall time of one
run, with one other run beside it except at tt.

=========  ====  ============  ==========  ===========  =====
Corner     Code  IM3           Grid start  Resampled    Time
=========  ====  ============  ==========  ===========  =====
tt         42    -96.78 dBc    +2.50 ns    -95.44 dBc   95 s
ss_cold    79    -101.42 dBc   +3.34 ns    -100.19 dBc  115 s
ff_hot     79    -81.83 dBc    +3.69 ns    -82.09 dBc   115 s
ss_hot     10    -86.87 dBc    +2.93 ns    -86.35 dBc   97 s
ff_cold    17    -104.36 dBc   +3.94 ns    -104.05 dBc  109 s
=========  ====  ============  ==========  ===========  =====

Before the change (2a024c9) the same command at tt printed -95.44 dBc in 89 s, from the same
samples. ngspice's ``.options interp`` and ``linearize`` put that tt transient on exact 5 ns
multiples by linear interpolation and gave -96.78 dBc too, because there every step is 5 ns
and the interpolation shifts them all by the same half step. Neither is used, since both
give uniform times whatever steps were taken.

Operating points of the filter bench (oppoint)
----------------------------------------------

``signoff sim runs/oppoint/oppoint.toml BENCH --corner tt --samples 0 -j 1 --out
build/oppoint/BENCH.tt`` runs the decks of runs/oppoint, whose README gives each run and what
it showed. Newton and gmin stepping fail on the capbanks' off-unit nodes and on the
comparator's SR latch. The filter deck now holds CMP low and takes its operating points by
gmin stepping at vntol 1 mV. The filter bench at each corner without mismatch (extracted
capbank, one or two other runs beside it):

=========  ===================  ==================  ============  ===========
Corner     Filter deck before   Filter deck after   Bench before  Bench after
=========  ===================  ==================  ============  ===========
tt         37 s                 21 s                79 s          70 s
ss_cold    56 s                 18 s                99 s          57 s
ff_hot     43 s                 14 s                93 s          61 s
ss_hot     32 s                 16 s                70 s          60 s
ff_cold    36 s                 16 s                84 s          66 s
=========  ===================  ==================  ============  ===========

The printed power was the same at every corner, and the cutoffs moved by 0.0023 % at most
(280 kHz code at ss_cold).

After a code change gmin stepping stalled again at tt (code 43 to 48, comparator of f8f4ab3),
and the transient fallback from the stalled point stopped on a time step too small. The
operating points at code 48 and at the 280 kHz code are now taken by the transient from rest
alone. ``signoff sim signoff/purcal.toml filter --corner tt,ss_cold,ff_hot,ss_hot,ff_cold
--samples 0 -j 4``: the filter deck took 28, 34, 24, 26 and 23 s, with four runs at a time.

Low-power phase lead
--------------------

The switched lead was held against the design before the low-power mode (cbbeec8, a fixed
58 Ohm lead) with ``signoff sim signoff/purcal.toml BENCH --corner C --samples 0 -j 1``,
benches filter, loop and cmloop at the five corners, on cbbeec8 and on the lead of b5f4951
(29 Ohm on the output side, 156 Ohm beside 38 Ohm and a 720 um switch on the summing-node
side, gates through 40 kOhm), extracted capbank, no mismatch. The changes in full power,
b5f4951 less cbbeec8, with the lowest and highest over the four OTAs:

=========  ===========  ===========  ===============  ===============  ===============
Corner     2.2 MHz      280 kHz      pm, code 0       pm, code 127     cm_pm
=========  ===========  ===========  ===============  ===============  ===============
tt         +0.077 %     +0.016 %     -0.05 to +0.29   -0.48 to -0.18   -0.26 to -0.13
ss_cold    -0.107 %     -0.015 %     -0.20 to +0.26   -0.58 to -0.18   -0.48 to -0.35
ff_hot     +0.060 %     +0.005 %     +0.21 to +0.55   -0.22 to +0.08   -0.45 to -0.16
ss_hot     +0.091 %     +0.020 %     +0.08 to +0.60   -0.30 to +0.07   -0.31 to -0.19
ff_cold    +0.086 %     +0.022 %     -0.21 to -0.01   -0.69 to -0.49   -0.12 to -0.04
=========  ===========  ===========  ===============  ===============  ===============

Margins are in degrees. The cutoffs of cbbeec8 were 0.378, 0.421, -0.048, -0.782 and -0.496 %
at 2.2 MHz and 0.484, 0.989, 0.435, -1.275 and -0.353 % at 280 kHz, in the order above. The
same runs of b5f4951 gave, in low power at FSEL 16, loop margins of 78.6 (tt), 64.1
(ss_cold), 80.2 (ff_hot), 84.8 (ss_hot) and 75.1 degrees (ff_cold) at code 127, the lowest
of each corner, and common-mode margins of 73.2, 64.9, 67.4, 74.5 and 77.2 degrees.

The trials before it, at tt and ss_cold on the same benches, are in doc/design_notes.rst: the
whole lead on the summing-node side (margin -1.22 degrees), 29 Ohm on the output side with
the switch's gate held at LPB (-1.09 degrees), and the switch alone across 130 Ohm (2.2 MHz
cutoff +0.19 % at tt and -0.18 % at ss_cold).

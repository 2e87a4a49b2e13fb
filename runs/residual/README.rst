Comparator offset and first latch
=================================

The comparator (cells/afc_cmp.sp) decides whether the replica is above SENSE once a step.
Its random offset enters the calibrated cutoff directly, and its budget is 2 mV at three
sigma (0.67 mV at one sigma). This folder holds the offset bench and the decks behind the
figures below. The comparator is simulated from its schematic in every run here, and
replica_ac takes the extracted capbank.

Offset bench
------------

comparator.sp (bench res_comparator in runs/design.toml) builds SENSE as in
design/calibration.sp: a copy of the current that holds an equal rarray branch at 0.40 V,
fed into a second rarray branch with its 4 pF MIM and 30 fF of wiring. REP is an ideal
source that ramps from 6 mV below to 6 mV above the branch, 0.15 mV a latch. LATCH passes
through sg13g2_buf_1 and is high for one period in three, so SENSE recovers from each kick
before the next latch. The bench prints:

==============  ==========================================================================
Figure          Meaning
==============  ==========================================================================
offset_mv       REP minus SENSE 1 ns before the latch that first sets CMP after the first
                latch
delay_ns        that latch's edge at the buffer's input to CMP at VDD/2
start_high      CMP above VDD/2 just before the first latch (the SR latch at power-up)
first_high      CMP above VDD/2 after the first latch, which must be 0
==============  ==========================================================================

The trip is looked for only after the first latch, so a sample whose SR latch powers up high
still gives its offset, and every sample is kept. Mismatch runs use the kit's mismatch
libraries with fixed seeds::

   signoff sim runs/design.toml res_comparator --corner tt --samples 30 -j 2 --out build/cmp_tt
   signoff sim runs/design.toml res_comparator --corner ss_cold --samples 30 -j 2 --out build/cmp_ss_cold30
   signoff sim runs/design.toml res_comparator --corner ff_hot --samples 30 -j 2 --out build/cmp_ff_hot30

The mean and sigma below come from the samples' run.log files (offset_mv). Trial cells and
the split's cells were run by hand with comparator.sp as the deck, seeds 1 to 30, in folders
written as latch/sample.sh writes them (it gives the same preamplifier figure for seed 7). For the resistor trial and for the cell in place at tt this gave the same 30 figures as
signoff sim.

Decks of the cell alone (latch/cin.sp, latch/preamp.sp, latch/preamp2.sp, latch/powerup_op.sp
and latch/powerup_ramp.sp) run in a folder that latch/sample.sh writes, with the kit's corner
and, for a seed above 0, its mismatch libraries::

   runs/residual/latch/sample.sh cells/afc_cmp.sp tt 7 runs/residual/latch/preamp.sp build/cmp_cell/s7
   cd build/cmp_cell/s7 && ngspice -b run.sp

Seed N there gives the same draw as signoff's sample N of res_comparator.

Results
-------

=========================  =========  =======  =========  =========  ================  ==========
Cell                       Corner     Samples  Mean       Sigma      Range             Slowest
                                                                                       decision
=========================  =========  =======  =========  =========  ================  ==========
before (2a024c9)           tt         30       +0.03 mV   2.03 mV    -3.98 to +5.09    not read
now                        tt         30       -0.02 mV   0.99 mV    -1.87 to +2.56    3.89 ns
now                        ss_cold    30       +0.02 mV   0.93 mV    -1.90 to +2.15    5.37 ns
now                        ff_hot     30       -0.07 mV   1.16 mV    -1.98 to +3.04    4.38 ns
resistor-load trial        tt         30       +0.18 mV   0.47 mV    -0.62 to +1.08    1.74 ns
resistor-load trial        ss_cold    30       +0.17 mV   0.44 mV    -0.55 to +0.97    4.31 ns
resistor-load trial        ff_hot     30       +0.27 mV   0.52 mV    -0.68 to +1.41    1.49 ns
third, current sinks       tt         30       +0.20 mV   0.59 mV    -1.00 to +1.28    4.57 ns
third, stage 2, 16/4 um    tt         30       -0.03 mV   0.75 mV    -1.39 to +1.21    3.88 ns
third, stage 2, 12/8 um    tt         30       +0.02 mV   0.65 mV    -1.15 to +1.06    4.20 ns
third, stage 2, 12/8 um    ss_cold    30       +0.03 mV   0.61 mV    -1.18 to +0.95    6.05 ns
third, stage 2, 12/8 um    ff_hot     30       +0.01 mV   0.77 mV    -1.42 to +1.37    3.37 ns
third, stage 2, 8/8 um     ff_hot     30       +0.03 mV   0.69 mV    -1.30 to +1.22    4.19 ns
third, 12/8 um, 0.5 pF     ff_hot     30       +0.10 mV   0.74 mV    -1.29 to +1.55    3.96 ns
=========================  =========  =======  =========  =========  ================  ==========

first_high was 0 in every sample of every row. The bench of 2a024c9 (REP against an ideal
0.40 V, latch every period for half a period), run again by hand, gave 1.55 mV at tt on the cell before, without
three samples that read -19.9 mV at the start of the ramp (below). Against SENSE as built the
same cell reads 2.03 mV.

The cell now in cells/afc_cmp.sp halves the offset but is not within the budget at any
corner, and ff_hot is its worst. The first 10 samples at ss_cold and ff_hot alone read
1.13 and 1.56 mV. The resistor-load trial is within it at all three corners,
but it adds capacitance to REP (below), so it was not kept. It is latch/rload.patch against
the cell.

Offset split
------------

From the kit's mismatch parameters (sg13g2_moslv_mismatch.lib: 3.9 mV um for NMOS VT,
2.2 mV um for PMOS, current factor and 4 nm of W on top) and the operating point at tt, the
cell before split as follows. The preamplifier's gain was gm of the pair over gm of the
load, 88 over 29 uS.

====================  ==================  ==========  ==================  =================
Group                 Devices             Area        Pair's sigma        At the input
====================  ==================  ==========  ==================  =================
input pair            XMP1, XMP2          36 um2      0.52 mV             0.52 mV
diode loads           XMN1, XMN2          4 um2       2.8 mV, 0.7 % in    1.0 mV
                                                      current
latch pair            XMI1, XMI2          8 um2       1.95 mV             0.65 mV
cross-coupled pair    XMX1 to XMX4        0.13 and    15 and 6 mV         the rest, 1.6 mV
and the rest                              0.26 um2                        by difference
====================  ==================  ==========  ==================  =================

By runs, with mm_ok=0 on every device of the cell but one group (seeds 1 to 30, tt, the
bias cell's mismatch left on), on the resistor-load trial with its gain of about 10:

==========================================  ============================  =========
Group with mismatch                         Cross-coupled devices         Sigma
==========================================  ============================  =========
input pair and tail (XMP1, XMP2, XMT, XMB)  0.13 and 0.26 um2             0.46 mV
everything after the latch pair             0.13 and 0.26 um2             0.46 mV
everything after the latch pair             1 and 2 um2                   0.23 mV
all                                         1 and 2 um2                   0.47 mV
==========================================  ============================  =========

A group's cell is made from the cell by appending mm_ok=0 to every other device line, for
example for the latch pair::

   sed -E '/^XMI[12] /b; /^X.*sg13_lv_/ s/^([^;]*[^ ;]) *(;.*)?$/\1 mm_ok=0 \2/' cells/afc_cmp.sp

On the cell now in place, by runs in the same way:

=======================================  ====================================  =========
Group with mismatch                      Devices                               Sigma
=======================================  ====================================  =========
preamplifier                             XMP1, XMP2, XMN1, XMN2, XMT, XMB      0.56 mV
latch pair                               XMI1, XMI2                            0.43 mV
cross-coupled pair                       XMX1 to XMX4                          0.44 mV
precharge, tail switch, output           XMR1 to XMR4, XMT2, XMQ1 to XMQ4      0.06 mV
inverters
none of the cell's devices               (bias cell, SENSE's rarray copies,    0.04 mV
                                         buffer)
all                                                                            0.99 mV
=======================================  ====================================  =========

The groups add in quadrature to 0.84 mV. At 30 samples each sigma is known to about 13 %,
so the gap to 0.99 mV is within reach of chance. The preamplifier at rest, with both inputs
at 0.40 V, gives 0.41 mV (PN - PP over the gain of a 1 mV step, latch/preamp.sp, same
seeds). Its gain is 2.85, so the latch's two pairs, 0.62 mV at the comparator's input and
1.8 mV at the latch's own, still make up most of the offset. More area there slows the latch
and adds to the kick. A second gain stage between PN, PP and the latch is the step that the
capacitance on REP leaves open.

Constraints
-----------

The comparator's input capacitance is part of the replica node's extra capacitance
(cextra of ``signoff sim runs/design.toml replica_ac --corner C --samples 0 -j 1 --out
build/rac_C``, codes 0 to 127, extracted capbank):

=========================  =================  =================
Cell                       tt                 ss_cold
=========================  =================  =================
before (2a024c9)           1.580 to 1.598 pF  1.471 to 1.500 pF
now                        1.554 to 1.572 pF  1.355 to 1.383 pF
resistor-load trial        1.632 to 1.649 pF  1.621 to 1.649 pF
=========================  =================  =================

With resistor loads, REP far below SENSE lets PN rise toward TAIL. The input pair then
runs in triode and strong inversion, and its gate capacitance at REP = 0.2 V rose from 375
to 427 fF (.op and .ac of the cell alone at tt). The diode loads of the cell in place keep
their W/L, and at their length sit 25 to 45 mV lower, so the pair stays further from triode.
It reads no more than the cell before anywhere from REP = 0.05 to 0.42 V, at tt and ss_cold:

=====================  ========  ========  ========  ========  ========  ========  ========
Cell, corner           0.05 V    0.10 V    0.20 V    0.30 V    0.35 V    0.38 V    0.40 V
=====================  ========  ========  ========  ========  ========  ========  ========
before, tt             420 fF    411 fF    375 fF    248 fF    135 fF    138 fF    146 fF
now, tt                411 fF    399 fF    348 fF    179 fF    124 fF    136 fF    146 fF
before, ss_cold        396 fF    375 fF    271 fF    83 fF     114 fF    136 fF    149 fF
now, ss_cold           375 fF    339 fF    154 fF    70 fF     112 fF    135 fF    148 fF
=====================  ========  ========  ========  ========  ========  ========  ========

cextra is read at REP = 0.2 V, and fell by 26 fF at tt and by 117 fF at ss_cold. Its spread from tt to ss_cold grew from 109 to 199 fF, which the trim
(set from tt) does not follow. The ss_cold code did not move (below), but the systematic
table of doc/design.rst was made with the old figures.

The kick threshold on SENSE, from the decks in latch/ run as runs/README.rst describes
(Comparator threshold in the search), tt, no mismatch:

=========================  ==================  ==================
Cell                       array1_csense.sp    array0_csense.sp
=========================  ==================  ==================
before (2a024c9)           0.26 mV             0.26 mV
now                        0.06 mV             0.06 mV
resistor-load trial        0.08 mV             0.08 mV
=========================  ==================  ==================

The slowest decision in the offset runs, at the latch that trips, with 0.15 mV or less of
input, is in the results table. Every one is far inside half a period (35.5 ns).

First latch
-----------

In the bench of 2a024c9 three samples of 30 (seeds 2, 7 and 18) read -19.9 mV, the start of
the ramp. In each, the operating point left the SR latch's two NOR gates at their balanced
point, both inputs low while the StrongARM precharges, with CMP at 0.597 to 0.602 V. CMP
stayed there until the first latch, and the first rise through VDD/2 that the bench looked
for was that drift. The first decision then cleared CMP in every sample, as in every run
above (first_high = 0). A supply ramp from zero over 1 us (latch/powerup_ramp.sp) powered the
latch up low in 20 samples of 20, on the resistor-load trial with a symmetric SR latch, and
with the skew below on the trial and on the cell in place.

The circuit therefore made its first decision correctly, and only its power-up state in the
operating point was undefined. QB's pull-up (XMB2) and OUT's pull-down (XMA4) are now twice
as wide as their mirror images. Over 30 samples at tt the operating point put CMP at a rail
in every one (latch/powerup_op.sp, 28 at VDD and 2 at VSS), where the cell before left 25 of
30 between 0.58 and 0.64 V in the bench of 2a024c9. The search reads CMP only in the update
period after a latch, so the level before the first latch does not reach the code.

Loop after the change
---------------------

``signoff sim signoff/purcal.toml filter --corner C --samples 0 -j 1 --out build/f_C``,
extracted capbank, no mismatch:

=========  ============  ============  ============  ============  ============  ============
Corner     Code before   Code now      2.2 MHz       2.2 MHz now   280 kHz       280 kHz now
                                       before                      before
=========  ============  ============  ============  ============  ============  ============
tt         42            43            +0.573 %      +0.038 %      +0.66 %       +0.128 %
ss_cold    79            79            +1.906 %      +1.906 %      +2.307 %      +2.307 %
=========  ============  ============  ============  ============  ============  ============

The before columns are the figures recorded for 2a024c9, not run again here. The cutoff
errors follow from the code alone, so ss_cold, at the same code, reads the same. At tt the
search now ends one code higher, which moved both cutoffs by about one step.

Third attempt: more gain ahead of the latch
-------------------------------------------

With a preamplifier gain of 2.85 the latch's two pairs still made up most of the offset, so
this attempt raised the gain in front of the latch and left the input pair alone. Each trial
cell was copied into cells/afc_cmp.sp for its runs, and the cell in place was restored
afterwards. A trial cell is made with, for example::

   patch -s -o build/afc_cmp_stage2.sp cells/afc_cmp.sp runs/residual/latch/stage2.patch

The commands were those of the offset bench with the folders below:

==========================  ================================  ================================
Trial                       Patch in latch/                   Folders (build/)
==========================  ================================  ================================
third, current sinks        sinks.patch                       cmp3a_tt
third, stage 2, 16/4 um     stage2_first.patch                cmp3_tt
third, stage 2, 12/8 um     stage2.patch                      cmp3b_tt, cmp3b_ss_cold,
                                                              cmp3b_ff_hot
third, stage 2, 8/8 um      stage2.patch, XMK1 and XMK2 at    cmp3c_ff_hot
                            w=8u l=8u
third, 12/8 um, 0.5 pF      stage2.patch, 18.26 um square     cmp3d_ff_hot
                            cap_cmim from QN and QP to VDD
third, 12/8 um, latch       stage2.patch, mm_ok=0 on all      cmp3e_ff_hot
mismatch only               but XMI1, XMI2, XMX1 to XMX4
==========================  ================================  ================================

The current-sink trial puts an NMOS sink beside each diode load. The sinks are long devices
in strong inversion (3/20 um, biased from a 10 uA copy of the tail), and they take 3.3 uA of
each side's 5 uA, so the diodes (3/18 um) carry a third and the gain rises to 6.0 at tt. A
diode still clamps the side that takes the whole tail, 10 mV lower than the cell in place, so
the input pair goes no further into triode when REP is far from SENSE. It read 0.59 mV at tt.
Near balance, however, the larger gain multiplies the input pair's gate-drain capacitance,
and REP sees more than with the cell in place (latch/cin.sp, no mismatch):

======================  ======  ======  ======  ======  ======  ======  ======  ======
Cell, corner            0.05 V  0.10 V  0.20 V  0.30 V  0.35 V  0.38 V  0.40 V  0.42 V
======================  ======  ======  ======  ======  ======  ======  ======  ======
now, tt                 411 fF  399 fF  348 fF  179 fF  124 fF  136 fF  146 fF  154 fF
current sinks, tt       408 fF  395 fF  343 fF  141 fF  128 fF  146 fF  161 fF  178 fF
now, ss_cold            375 fF  339 fF  154 fF  70 fF   112 fF  135 fF  148 fF  159 fF
current sinks, ss_cold  368 fF  328 fF  125 fF  73 fF   120 fF  145 fF  165 fF  196 fF
======================  ======  ======  ======  ======  ======  ======  ======  ======

It was therefore stopped at tt. A narrower, longer input pair of the same area (16/2.25 and
12/3 um) read less at low REP, but still more than the cell in place from 0.35 to 0.42 V.

The second-stage trials keep the preamplifier as it is and add a stage between PN, PP and the
latch: an NMOS pair (64/2 um, 128 um2) with PMOS diode loads and a 10 uA tail from a second
copy of the tail current. The preamplifier's outputs see only the stage's gate capacitance,
so REP sees the cell in place to within 0.3 fF at every level of the table, and never more
(latch/cin.sp, tt and ss_cold, 16/4 um loads). The two 10 uA copies add 20 uA to the supply
current (by design, not simulated).

With 16/4 um loads the stage's gain was 2.5 (7.2 in all) and the comparator read 0.75 mV at
tt. QN and QP sat at 0.68 V there, where PN and PP had given the latch 0.54 V. With 12/8 um
loads they rest at 0.56 V at tt, 0.41 V at ss_cold and 0.72 V at ff_hot, and the gain is 10.5
in all. That met the budget at tt (0.65 mV) and ss_cold (0.61 mV) but not at ff_hot
(0.77 mV). With 8/8 um loads (gain 11.5, QN and QP at 0.64 V at ff_hot and 0.36 V at
ss_cold) ff_hot read 0.69 mV, and tt and ss_cold were not run.

At rest the two stages read little more than the preamplifier alone (latch/preamp2.sp, seeds
1 to 30, sigma of the 30 figures):

======================  ========  =================  =========================
Cell, corner            Gain      Preamplifier       Preamplifier and stage 2
======================  ========  =================  =========================
stage 2, 16/4 um, tt    7.2       0.41 mV            0.47 mV
stage 2, 12/8 um, tt    10.5      0.41 mV            0.47 mV
stage 2, 12/8 um,       9.9       0.41 mV            0.48 mV
ff_hot
======================  ========  =================  =========================

The latch's share, the rest in quadrature, is therefore about 0.45 mV at tt and 0.60 mV at
ff_hot at the comparator's input, or 4.7 and 6 mV at the latch's own, where PN and PP gave
1.8 mV when they drove it directly. It hardly changed with the level of QN and QP (4.2 mV
with 16/4 um loads at tt), and 0.5 pF MIM from QN and QP to VDD, which would hold them
against the latch's kick, left ff_hot at 0.74 mV. With mismatch on the latch pair and the
cross-coupled pair alone (mm_ok=0 on every other device as above, 12/8 um loads, ff_hot,
cmp3e_ff_hot) the comparator read 0.41 mV (mean +0.19 mV, -0.42 to +1.29 mV), about 4 mV at
the latch's input. With the preamplifier's 0.48 mV that adds to 0.63 mV in quadrature,
against 0.77 mV in all. The latch's two pairs thus give about twice what they gave behind
the preamplifier alone at tt, and the split of the cell in place at ff_hot, which was not
run, is needed to tell whether the corner or the second stage does that.

With 12/8 um loads REP again sees no more than the cell in place (409.9 to 153.5 fF at tt and
373.8 to 158.6 fF at ss_cold over the levels of the table). replica_ac, the filter runs and the
kick decks were not run on any third-attempt trial, because none met the budget at every
corner, and cells/afc_cmp.sp is the cell of the rows marked now.

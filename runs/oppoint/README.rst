Operating points of the filter bench at the full supply
=======================================================

The filter deck (benches/filter_ac.sp) used to take each of its five operating points by
optran, a transient from rest, because none converged by Newton, gmin or source stepping.
These runs find why. They use the filter bench's own circuit (benches/filter_supply.sp and
benches/filter_circuit.sp) at code 42 and cutoff code 44, with the schematic capbank, at tt.
Each deck is a bench of oppoint.toml and is run from the project's root after
``make corners logic``::

   signoff sim runs/oppoint/oppoint.toml BENCH --corner tt --samples 0 -j 1 --out build/oppoint/BENCH.tt

``optran 1 0 0 0 1u 0`` and the like switch ngspice's own ways to an operating point on and
off one at a time. A zero step turns the transient fallback off, so that a failed operating
point prints ngspice's table of the last Newton iterate. ``set ngdebug`` prints each gmin step.

Cause
-----

Two parts of the circuit stop the DC solution.

* The off units of the filter's capbanks. A unit whose switch is off has its bottom plate on a
  node that only the switch's subthreshold channel and its drain junction connect, a few pS.
  At the default gmin and rshunt (1 pS each) gmin stepping walks down to about 2 pS and stalls
  there. With every switch on (code 127) the filter alone converges by gmin stepping in 1.6 s.
* The comparator's SR latch. With the clock stopped both its inputs are low, so the two NOR
  gates form a latch, and gmin stepping from the symmetric start ends at its balance point
  (CMP and QB at 0.61 V), where both gates draw current. The transient from rest leaves CMP
  low. A nodeset on CMP did not move the gmin result, and neither did 100 MOhm from CMP to
  ground.

A single OTA in unity feedback does not converge by Newton alone either, but gmin stepping
takes it and the whole filter with its switches on, so the OTAs are not the cause.

In the transient from rest the off units' nodes stay at the virtual ground (0.388 V at tt),
where their switch leakage would hold them on the chip, and the latch keeps one state. So the
old operating points were right for the .ac and .noise, only slow.

Runs
----

=================  ==============================================  =========================================
Bench              What it runs                                    What it showed
=================  ==============================================  =========================================
newton             whole bench circuit, Newton alone               no convergence after 100 iterations,
                                                                   the iterate goes to NaN (2 s)
gmin               whole circuit, gmin stepping alone              dynamic gmin stalls at 2.08e-12 S,
                                                                   true gmin stepping fails at once
shunt              whole circuit, ``.options rshunt=4e11`` after   fails as gmin
                   the deck's own rshunt
optran             whole circuit, optran as in the old deck        p_filter_mw 6.2019, in 4.4 s
filter_alone       filter with ideal bias sinks, Newton alone      no convergence
ota_alone          one OTA in unity feedback, Newton alone         no convergence
ota_gmin           the same, gmin stepping alone                   converges
filter_gmin        filter alone, gmin stepping alone               stalls at 1.96e-12 S, so the calibration
                                                                   side is not needed for the failure
filter_gmin_127    the same at code 127, every switch on           converges in 1.6 s
filter_gmin25      filter alone, ``.options gmin=2.5e-12``         fails, inconclusive
filter_optran      filter alone, optran                            p_filter_mw 5.6551
filter_gmin_r1e11  filter alone, gmin stepping, rshunt 1e11        converges, p_filter_mw 5.6551
filter_gmin_r1e10  filter alone, gmin stepping, rshunt 1e10        converges, p_filter_mw 5.6555
gmin_r1e11         whole circuit, gmin stepping, rshunt 1e11       converges in 2.8 s, p_rest_mw 0.1326
                                                                   against 0.1108 by optran
gmin_nodeset       as gmin_r1e11 with ``.nodeset v(cmp)=0``        same result, latch at its balance point
filter_gmin_vntol  filter alone, gmin stepping, vntol 1 mV         converges, p_filter_mw 5.6551
gmin_vntol         whole circuit, gmin stepping, vntol 1 mV,       converges in 3.2 s, p_rest_mw 0.11054
                   CMP held low
optran_1u5         whole circuit, 1.5 us of optran, CMP held low   p_rest_mw 0.11079
optran_6u          whole circuit, 6 us of optran, CMP held low     p_rest_mw 0.11060
=================  ==============================================  =========================================

``compare.py`` lists the nodes that differ most between two operating points written with
ngspice's ``write`` (ASCII)::

   python3 runs/oppoint/compare.py build/oppoint/optran.tt/spec/optran/tt/optran.raw \
       build/oppoint/gmin_r1e11.tt/spec/gmin_r1e11/tt/gmin_r1e11.raw 60

Between optran and gmin_r1e11 it showed CMP and QB (0 and 1.2 V against 0.61 V), then the off
units' nodes of every capbank (0.388 V against 0.085 V), and nothing else above a few mV.

In the filter bench's own deck rshunt 1e11 was not enough: gmin stepping stalled at 7.3e-11 S
there, and the transient fallback that followed ran for more than two minutes before it was
stopped.

With vntol at 1 mV instead of 1 uV the filter alone converges by gmin stepping at the default
rshunt (filter_gmin_vntol), and so does the whole circuit with CMP held low by a source
(gmin_vntol, 3.2 s). So the off units' nodes do not lack a solution. Their conductance is so
small that Newton's updates on them stay above 1 uV. At that operating point they sit at
0.14 V, against 0.388 V after the transient from rest, and no other node differs by more than
a few mV (compare.py against optran_6u).

The transient from rest also leaves the calibration side short of DC. p_rest_mw at tt is
0.11079 after 1.5 us of optran (optran_1u5), 0.11060 after 6 us (optran_6u) and 0.11054 at
the DC solution (gmin_vntol), all with CMP held low.

Fix in the filter deck
----------------------

benches/filter_ac.sp holds CMP low with a source (VCMP), sets vntol to 1 mV, and takes every
operating point by Newton and gmin stepping, with optran from rest left as the fallback
(``optran 1 1 0 20n 1.5u 0``, 3 us at the 280 kHz code). The im3 deck is not changed.

Filter bench, ``signoff sim signoff/purcal.toml filter --corner C --samples 0 -j 1``, extracted
capbank, before (optran everywhere, build/f_C_before) and after (build/f_C_vntol). Each ran
with one other bench run of ours beside it, on a machine that three other workers shared, so
the times carry a few seconds of noise. The filter deck's time is from the calibration log to
the filter log. Every operating point after the fix converged by gmin stepping, none by the
transient.

=========  ===========  ===========  ============  ============
Corner     Filter deck  Filter deck  Bench         Bench
           before       after        before        after
=========  ===========  ===========  ============  ============
tt         37 s         21 s         79 s          70 s
ss_cold    56 s         18 s         99 s          57 s
ff_hot     43 s         14 s         93 s          61 s
ss_hot     32 s         16 s         70 s          60 s
ff_cold    36 s         16 s         84 s          66 s
=========  ===========  ===========  ============  ============

Figures that moved (every other figure printed the same):

=================  ===========  ===========  ===========  ===========  ===========
Figure             tt           ss_cold      ff_hot       ss_hot       ff_cold
=================  ===========  ===========  ===========  ===========  ===========
p_filter_mw        same         same         7.2189,      5.2635,      same
                                             7.219        5.2636
p_rest_mw          0.11081,     0.096938,    0.13209,     0.088538,    0.12653,
                   0.11054      0.096746     0.13177      0.088006     0.12625
fc_280k_hz         same         2.8646e5,    same         same         same
                                2.8647e5
fc_err_2m2_pct     0.57301,     1.9058,      -0.32401,    0.94745,     -0.88024,
                   0.5733       1.9063       -0.32406     0.94743      -0.88038
fc_err_280k_pct    0.65942,     2.307,       0.14059,     0.47973,     -0.75601,
                   0.65973      2.3093       0.13962      0.4793       -0.75625
uncal_err_pct      -2.6178,     20.014,      same         same         same
                   -2.6177      20.015
atten_8m_db        45.363,      same         same         45.855,      same
                   45.362                                 45.854
vin_uvrms          same         same         same         83.775,      same
                                                          83.776
=================  ===========  ===========  ===========  ===========  ===========

With three mismatch samples at ss_hot (``--samples 3 -j 2``, build/f_ss_hot_mc) every
operating point of the four runs converged by gmin stepping too, in 15 to 20 s a filter deck.

The model bench runs the same filter deck. At tt (``signoff sim signoff/purcal.toml model
--corner tt --samples 0 -j 1``) it took 116 s against 131 s, and of its figures only
fc_diff_pct moved, from 0.3499 to 0.34961.

The cutoffs move by at most 0.0023 % of their value (280 kHz code, ss_cold), which is what the
transient from rest had left unsettled. The 280 kHz cutoff moved by 0.04 % between 1.5 and
3 us of optran at ss_cold. p_rest_mw falls by 0.2 to 0.6 %, the calibration side's settling
shown above. p_mw, the power row's figure, printed the same at every corner.

Shunts, tried and not kept
--------------------------

filter_ac_rshunt.patch (``git apply`` it to the deck as it was before the fix, commit
cc30fe1) holds CMP low and sets rshunt to 1e10 for the operating points at the 2.2 MHz code.
At tt, ss_cold, ff_hot and ff_cold those four operating points converged by gmin stepping,
but the 280 kHz one at tt did not. At ss_hot (code 10, 117 of the 127 units off) the first one
did not either, and the transient fallback that followed ran for 3.5 minutes and stopped with
"timestep too small", so the bench failed (build/f_ss_hot_fix). The shunts also drew 0.2 to
0.4 uW from the filter's nodes and pulled the off units' nodes to ground.

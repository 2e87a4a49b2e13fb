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
=================  ==============================================  =========================================

``compare.py`` lists the nodes that differ most between two operating points written with
ngspice's ``write`` (ASCII)::

   python3 runs/oppoint/compare.py build/oppoint/optran.tt/spec/optran/tt/optran.raw \
       build/oppoint/gmin_r1e11.tt/spec/gmin_r1e11/tt/gmin_r1e11.raw 60

Between optran and gmin_r1e11 it showed CMP and QB (0 and 1.2 V against 0.61 V), then the off
units' nodes of every capbank (0.388 V against 0.085 V), and nothing else above a few mV.

In the filter bench's own deck rshunt 1e11 was not enough: gmin stepping stalled at 7.3e-11 S
there, and the transient fallback that followed ran for more than two minutes before it was
stopped. 10 GOhm converged at every operating point of the 2.2 MHz code.

Gmin stepping in the filter deck, tried and not kept
----------------------------------------------------

filter_ac_gmin.patch (``git apply runs/oppoint/filter_ac_gmin.patch``) changes
benches/filter_ac.sp so that it holds CMP low with a source (VCMP), sets rshunt to 1e10 for
the operating points at the 2.2 MHz code, and takes them by Newton and gmin stepping
(``optran 1 1 0 20n 1.5u 0``, the transient as fallback). At the 280 kHz code gmin stepping
failed at tt even with 10 GOhm, so that operating point stays 3 us of optran from rest at the
default rshunt.

At tt, ss_cold, ff_hot and ff_cold the four operating points at the 2.2 MHz code converged by
gmin stepping. At ss_hot (code 10, 117 of the 127 units off) the first one did
not, and the transient fallback that followed ran for 3.5 minutes and stopped with "timestep
too small", so the bench failed (build/f_ss_hot_fix). The filter deck therefore keeps
optran from rest for every operating point. A fix has to give the off units' nodes a DC path
that holds them near the virtual ground at every code and corner without loading the
integrators, which a shunt to ground cannot do.

Filter bench with and without the patch, ``signoff sim signoff/purcal.toml filter --corner C
--samples 0 -j 1``, extracted capbank, before (optran everywhere, build/f_C_before) and with the
patch (build/f_C_fix). Each ran with one other bench run of ours beside it. The filter deck's
time is from the calibration log to the filter log. ff_cold with the patch took 20 s for the
filter deck (ff_cold was not run without it).

=========  ===========  ===========  ==============  ==============  ======================
Corner     Filter deck  Filter deck  Bench before    Bench with      Transient operating
           before       with patch                   patch           points with patch
=========  ===========  ===========  ==============  ==============  ======================
tt         37 s         19 s         79 s            64 s            1 of 5
ss_cold    56 s         25 s         99 s            66 s            1 of 5
ff_hot     43 s         25 s         93 s            73 s            1 of 5
=========  ===========  ===========  ==============  ==============  ======================

Figures that moved with the patch (every other figure printed the same):

=================  ==========  ==========  ==========  ==========  ==========  ==========
Figure             tt before   tt patch    ss_cold     ss_cold     ff_hot      ff_hot
                                           before      patch       before      patch
=================  ==========  ==========  ==========  ==========  ==========  ==========
p_mw               6.3137      6.3139      5.2118      5.2119      7.3521      7.3525
p_filter_mw        6.2019      6.2021      5.1143      5.1144      7.2189      7.2193
p_rest_mw          0.11081     0.11061     0.096938    0.096819    0.13209     0.13188
ron_r_filter       0.0081926   0.0081924   0.015463    0.015461    0.0082364   0.0082362
fc_2m2_hz          2.2126e6    2.2126e6    2.2419e6    2.2419e6    2.1929e6    2.1928e6
fc_err_2m2_pct     0.57301     0.57049     1.9058      1.9065      -0.32401    -0.3285
uncal_err_pct      -2.6178     -2.6205     20.014      20.015      17.614      17.606
atten_8m_db        45.363      45.361      44.638      44.638      45.442      45.439
vin_uvrms          70.856      70.862      60.603      60.603      77.351      77.361
=================  ==========  ==========  ==========  ==========  ==========  ==========

p_filter_mw rises by 0.2 to 0.4 uW, about the current that the 10 GOhm shunts draw from the
filter's nodes. p_rest_mw falls by 0.1 to 0.2 %, which these runs do not explain. The 2.2 MHz
cutoff moves by 0.003 to 0.005 % of its value, against the 0.04 % that 1.5 us of optran
moved the 280 kHz cutoff from 3 us, and the DC gain at 10 kHz by 0.018 % at tt. Part of that
is the off units' nodes, which the shunts pull away from the virtual ground (to 0.085 V at
100 GOhm in gmin_r1e11), so that the switches' junction capacitance changes. These runs do not
separate the two parts.

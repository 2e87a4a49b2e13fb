purcal design
=============

purcal is a 4th-order Butterworth low-pass filter for a receiver's baseband, on IHP SG13G2.
Two fully differential Tow-Thomas biquads (Q = 0.541 and 1.307) run at unity DC gain. A 6-bit
resistor code (FSEL) sets the cutoff, f(n) = 280 kHz x (1 + 12n/77), and a 7-bit capacitor
code (CCODE), found by an on-chip loop, cancels the spread of the RC product. Everything runs
from one supply of 1.08 to 1.32 V, from -40 to 105 C.

Every figure below names its bench and corner, and says whether the capbank in it was the
schematic or the extracted array. The capbank is the one drawn block.

Signal path
-----------

Each integrator is an OTA with a capbank and a fixed trim capacitor on each side. Each
resistor position is an rarray: a fixed branch of R0 = 35.53 kOhm (times Q for the damping
positions) with an always-on NMOS switch, and six binary branches of conductance
G0 x 12/77 x 2^k, each with its own switch. Every switch is sized to its branch's conductance,
so Ron is the same fraction of R in every branch and in the replica, and calibration removes
it. The switches sit at the virtual ground, at VREF = 0.40 V, which is both the common mode
and the calibration level. The OTAs therefore have PMOS input pairs.

The binary branches have their own far-end pin (ABIN). The filter ties it to the branch's
input. The replica ties it to its branch node, because with that end at VSS the off switches
leak 8.7 nA/um at ff_hot and make the replica's resistance 7 % lower than the filter's.

The capbank holds a fixed plate of 10.19 pF in four pieces and 127 units of 84 fF, switched
on the virtual-ground side by NMOS switches of 2.0 um per unit at L = 0.13 um. Drawn, each
unit's bit line adds about 6 fF, so the extracted array steps 90.2 fF from 10.34 pF at tt
(capdnl). The replica, the array plus its node's own 1.56 pF, covers an RC product from 0.68
to 1.34 of nominal, and the search finds code 43 at tt. With the 1.414 pF trim the filter's
integrating capacitance runs from 11.74 to 23.21 pF. The first range, 0.75 to 1.25, railed
at code 0 at ss_hot, where the RC product is 1.26 of nominal. L = 0.13 um has twice the Ron
of L = 0.26 um here, but a fifth of its off leakage at ff_hot (1.7 against 8.7 nA/um). Ron x C
of a drawn bit is 0.26 ns at ss_cold (0.32 ns for bit 0) and 0.05 ns at ff_hot, and the
switches' Ron lowers the 2.2 MHz cutoff by at most 0.07 % (runs/switch_share).

Every MIM has its Metal5 bottom plate on the common node and its top plate on the switch side,
so the replica, which holds the common node at VSS, never charges the bottom plates'
substrate capacitance. The units sit in common-centroid order, and Metal1 strips tied to the
common node run under the bit lines so that their capacitance counts alike in the filter and
the replica. The extracted array's largest step error is 0.35 LSB over four corners with
mismatch (capdnl, 10 samples), set by coupling between bit lines.

The filter runs the high-Q biquad first. With the low-Q one first, its noise reached the
output through the Q = 1.307 section's 3 dB of peaking, and the input noise was 97 to
104 uVrms at ss_hot. It is 83.8 uVrms there now (filter bench in CI, ss_hot, extracted array).

Each integrating capacitor (capbank and trim) has a phase lead in series. The OTAs' finite
bandwidth raises the cutoff through Q enhancement of the Q = 1.307 stage, and the effect grows
with frequency. Without the lead the 2.2 MHz code read 1.8 % above the 280 kHz code at tt,
and a lead of about 1 ns with 16 pF cancels that. The lead must follow gm1, so it is 61 Ohm
in full power and 185 Ohm in low power (see Low-power mode). 29 Ohm of it sits on the output
side of the capacitors and never changes. On the summing-node side 156 Ohm carries the rest,
and in full power a branch of 38 Ohm and a 720/0.13 um NMOS switch closes beside it. The
switch sees no swing there, and 63 % of its Ron's spread (1.4 to 7.6 Ohm over the corners)
reaches the full-power lead. Each switch gate takes LPB through 40 kOhm, so above a few
megahertz the gate follows its channel, and the channel's capacitance stays off the summing
node at the loop's crossover.

OTA
---

The OTA is a two-stage Miller amplifier. The first stage is a PMOS pair (480/1 um, 188 uA a
side, gm/ID 16 at tt) with cascoded NMOS loads, and the second stage is an NMOS common-source
device (36/0.5 um, 360 uA) against a PMOS source. A resistive sense (40 kOhm a side) and a
degenerated PMOS pair close the common-mode loop. The VCM side of that pair feeds the
first-stage outputs directly, so an OTA whose outputs sit at VDD has its first-stage outputs
pulled up and its second stage turned on, and cannot stay latched there.

The CMFB's load mirror has a ratio of 8 (XM3P against XMC3), and its replica cascode's drain
is dropped by a 4 kOhm rppd to about the first-stage output level. Without it that drain sat
0.14 V above the first-stage outputs at ff_hot, the mirror ran at 7.74, and the output common
mode sat 21 mV below VREF.

The Miller capacitor is 3.75 pF a side. Its zero sits below the loop crossover, so the
crossover follows gm1 x gm2 x Rz. The output sources mirror the bias diode directly at
L = 1 um, so the second stage runs at 360 to 370 uA at every corner, and the nulling resistor
is a 15/0.5 um triode NMOS whose gate sits one diode above a replica of the second-stage gate.
Its resistance rises with temperature where gm falls, which holds the crossover between 84
and 132 MHz in the filter at every corner (loop bench). Fed through a chain of L = 0.5 um
mirrors and with a share of rppd in the nulling resistor, the crossover reached 196 MHz and
the margin 55.7 degrees at ff_cold.

=====================================  =======  =======  =======  =======  =======
OTA in the filter (schematic)          tt       ss_cold  ff_hot   ss_hot   ff_cold
=====================================  =======  =======  =======  =======  =======
lowest phase margin, code 0 (deg)      76.3     75.7     75.6     77.9     74.4
lowest phase margin, code 127 (deg)    70.5     70.2     69.2     72.5     68.8
lowest common-mode margin (deg)        76.4     80.7     64.9     75.6     82.0
output CM error after start-up (mV)    2.5      2.65     12.1     6.27     0.88
=====================================  =======  =======  =======  =======  =======

The phase margins come from the loop and cmloop benches at FSEL 63, and the common-mode
error from the start-up bench. The lowest margin is the output OTA's (biquad 2, integrator 2)
at capacitor code 127, at every corner.

Low-power mode
--------------

LOWP asks for low power, and the logic grants it as LP = LOWP and (FSEL <= 16), a decode
beside afc_sar in rtl/afc_sar.sv that follows FSEL and LOWP at once, also in reset and after
CAL_DONE. Above FSEL 16 (978 kHz) the OTAs would lack the bandwidth, so LOWP is ignored
there. LP reaches every OTA and every integrator's lead switches through one buffer.

In the OTA every current source is a row of fingers of XB0's 8 um, and LP takes most of
them off a shared gate (gl). A transmission gate joins gl to IB in full power, and XSGU pulls
it to VDD in low power. The tail keeps 15 of its 75 fingers, the output sources 18 of 71,
and the CMFB tails 1 of 5, so one CMFB finger still balances the load mirror's ratio of 8. The
cascode bias XB1 is split in two as well, since at full level it took XM5 out of saturation
at a quarter of the current. The nulling diodes gain 15 and 3 um through two switches, four
times their width, so that the nulling resistor follows the lower gm2. The OTA draws 1.18 mA
in full power and about 0.29 mA in low power (benches/blocks/ota_loop.sp, tt), and gm1
falls by 3.02 to 3.34 over the five corners (3.18 at tt). That ratio sets the low-power lead
to three times the full-power one, 185 Ohm.

The full-power figures stay where they were before the mode. Against cbbeec8, without
mismatch at the five corners, the 2.2 MHz cutoff moved by -0.11 to +0.09 %, the 280 kHz
cutoff by -0.02 to +0.02 %, the loop margins by -0.69 to +0.60 degrees and the common-mode
margins by -0.48 to -0.04 degrees (runs/README.rst, Low-power phase lead). In low power the
lowest loop margin is 64.1 degrees (ss_cold, code 127) and the lowest common-mode margin 64.9
degrees (ss_cold), on the same runs. The filter draws 1.55 mW in low power against 6.20 mW in
full power (filter bench, tt, schematic, FSEL 0).

Calibration
-----------

The error amplifier (afc_ea, five transistors, PMOS input) forces VREF onto a fixed rarray
branch through a cascoded PMOS drive (afc_mirror). Two equal copies of that current, 11.3 uA
at tt, come from the same gate. The charge copy charges the replica capbank from its switch
side for eight periods of the 14.074 MHz clock, with its common plate at VSS, through an NMOS
steering switch that passes it to a dump resistor between charges. The sense copy
runs into an rarray branch equal to the first (SENSE). The comparator (afc_cmp:
preamplifier, StrongARM latch, SR latch) then decides whether the replica voltage is above
SENSE, and the search logic (rtl/afc_sar.sv) keeps or clears the bit under test.

The comparator's reference is I x R from the same gate as the charge, not VREF. The error
amplifier has only about 31 dB of gain, so the branch misses VREF by -6.2 mV at ss_cold,
-6.7 mV at ss_hot and +5.8 mV at ff_cold (filter bench), and comparing against a copy of the branch cancels that
error out of the calibrated product. A 10 pF capacitor from the amplifier's output to VDD
makes its output pole dominant, and the loop crosses near 1 MHz with 63 to 77 degrees of phase
margin (ealoop). The reference is a copy and not the branch itself because the comparator's
input pair moves its channel charge onto its reference node whenever the replica swings past
it. On the branch that charge upset the error amplifier's loop, which was still settling when
the next charge began, so the charge current followed the last decision, 0.6 to 0.9 of a code
step (review finding 11, runs/replica_path). SENSE settles through its own resistor within
the step and holds two histories within 0.03 mV.

SENSE carries a 4 pF MIM to VSS. When the latch fires, its input pair pulls both
preamplifier outputs down by about 240 mV, and the preamplifier's input pair passes that kick
to both inputs. The replica holds on its 24 pF, but SENSE alone, 36 kOhm with 0.55 pF of its
own, fell 5.4 mV and moved the comparator's threshold to +1.6 mV, which cost one code at three
corners. With the MIM the threshold was +0.26 mV, and with the comparator's larger latch
devices it is +0.06 mV (runs/residual/latch, tt). Its time constant with
the branch, about 160 ns, is short against the eleven periods from one latch to the next.

The replica node carries capacitance that the filter's integrators do not see (comparator
input, switch junctions and channels on the switch side, mirror, reset and preset switches,
wiring). Each on switch adds its channel and drain junction, which grew the node by 2.8 fF a
unit with the code. Each bit therefore has a shorted NMOS dummy of 1.65 times its switch's
width, driven on while its switch is off, and the node's own capacitance is then flat within
18 fF over the codes on the extracted array (runs/replica_ac, tt, 1.56 pF). The integrators'
trim is that amount at tt plus half a unit, so the search rounds instead of truncating, less
0.19 pF (1.414 pF in all), which centres the calibrated cutoff over the five corners (-1.27 to
+0.99 %, filter bench, extracted array, no mismatch, in the table below). The systematic
terms are split below.

In the first half of each reset period every bit is closed and a PMOS pulls the replica to
VDD, then the trial code opens the off bits and the reset holds the replica at VSS until the
charge. The off units thus keep their switch-side plates near VDD - VTN. Left at VSS they
leaked 3.9 % of the charge out of the replica at code 0 at ff_hot. Now a short leak flows the
other way while the replica is near VSS.

The replica code changes on the falling clock edge in the middle of the reset period. The
switches of the bits being cleared then open while the reset switch (5/0.13 um, 145 Ohm at
ss_cold) still holds the replica, and their channel charge goes to VSS. With the code set on
the edge that opens the reset, that charge lowered the replica by 8.2 mV at tt and the loop
settled four codes low.

The search logic runs a 28-period start, then seven steps of 12 periods (reset, 8 charge,
settle, latch, update), 112 periods in all. Every replica bit is closed in the first half of
each reset period and in the second half of each update period, after the comparator's SR
latch holds the decision. It is built with
Verilator and co-simulated in ngspice through d_cosim. Its outputs drive the switches through
sg13g2 buffers, never directly.

Headroom
--------

The table below is printed by ``make headroom`` from the gm/ID tables that ``make gmid``
sweeps in ngspice. The lines are those of the plan, both columns, in volts unless noted.

=======================================================  =========  =========
Headroom line                                            ss_cold    ff_hot
=======================================================  =========  =========
VDD                                                      1.080      1.320
pair VSG at gm/ID 15 (PMOS, L 1 um)                      0.535      0.312
pair VSG at gm/ID 20                                     0.491      0.241
tail VSD,sat at gm/ID 10 (L 0.5 um)                      0.200      0.200
room VDD - 0.40                                          0.680      0.920
input margin at gm/ID 15                                 -0.055     0.408
input margin at gm/ID 20                                 -0.011     0.479
pair saturation margin at gm/ID 15                       0.551      0.305
NMOS stage margin at 0.30 V over 50 mV                   0.050      0.050
PMOS source margin at 0.50 V over 50 mV                  0.330      0.570
switch overdrive at L 0.13 um                            0.139      0.531
switch overdrive at L 0.26 um                            0.227      0.647
switch Ron x W/L at L 0.26 um (kOhm)                     13.3       6.78
mirror drive overdrive (L 2 um)                          0.300      0.375
mirror margin, drive and cascode over 50 mV each         0.031      0.124
error amplifier limit VREF + abs(VTP) (L 1 um)           0.829      0.659
error amplifier output margin (L 2 um drive)             0.473      -0.030
=======================================================  =========  =========

The input line does not close at ss_cold with a gm/ID 10 tail, so the OTA tail runs at gm/ID
13 with L = 1 um (VSD,sat 0.154 V at both corners), which leaves about 0.03 V with the pair at
gm/ID 16. The error amplifier's output margin is negative at ff_hot with a 2 um drive, so the
drive and copy devices are three 14/4 um devices in series, whose gate sits lower. The mirror
margin at ss_cold is thin (31 mV) and holds only because the charge copy's drain stays below
about 0.43 V. Its steering switches are NMOS for that reason. With PMOS switches the drain sat a
VSG above the replica, 0.68 to 0.70 V at ss_cold, the cascode left saturation, and the charge
copy ran 1.36 to 1.81 % below the sense copy over the ramp (res_mirror, ss_cold), which put the
calibrated cutoff 1.9 % high there and 1.5 % high at ss_hot.

The rarray switches use L = 0.26 um, which gives the lowest Ron for a given width at ss_cold of the
lengths swept. The capbank switches use L = 0.13 um for the leakage reason above.

Calibration residual
--------------------

We split the calibrated 2.2 MHz cutoff error at each corner in two steps. The search's own
trials, saved from the filter bench's calibration deck (runs/residual/trials.py), give the
code where the replica crosses SENSE in the transient. The filter's .ac runs at the found code
and at code 48 give the code where the filter would sit exactly at 2.2 MHz. The error then
splits into the replica against the filter, the rounding of the search, and the comparator's
threshold in the transient. The replica against the filter splits again into the trim
against the replica node's own capacitance (replica_ac at each corner) and the rest
(runs/residual/split.py). Percent of cutoff, filter bench without mismatch, extracted array,
trim 1.414 pF, NMOS steering in the mirror, comparator of cells/afc_cmp.sp.

=====================================  =======  =======  =======  =======  =======
Term                                   tt       ss_cold  ff_hot   ss_hot   ff_cold
=====================================  =======  =======  =======  =======  =======
code found                             43       82       79       13       17
calibrated error                       +0.378   +0.421   -0.048   -0.782   -0.496
comparator threshold in the            0        +0.488   0        0        0
transient
rounding                               +0.079   -0.220   +0.239   -0.295   +0.112
replica against the filter             +0.299   +0.153   -0.288   -0.488   -0.608
of which trim against the replica      +1.255   +0.774   +2.430   +0.537   +0.025
node's extra capacitance
of which the rest                      -0.956   -0.621   -2.718   -1.025   -0.633
=====================================  =======  =======  =======  =======  =======

At ss_cold the trial of code 83 sat 0.05 of a code above SENSE and was cleared, which the
threshold row counts as one code. The trim term is (node + half a unit - trim) over the
filter's capacitance at the code, with the node's extra capacitance read at 1 MHz (1.35 to
1.65 pF over the corners) and the trim scaled by the MIM corner, as the fixed plate at code 0
is. It is the largest term because the node's capacitance is MOS and junction capacitance
while the trim is a MIM that moves 10 % with the MIM corner. The rest holds the OTAs' finite
bandwidth, which raises the cutoff most at the slow corners, the phase-lead resistors, which
lower it by about 2.2 % everywhere, the off units' leakage at 105 C, and the two branches' R.
The 280 kHz code reads 0.1 to 0.6 % above the 2.2 MHz code at every corner but ss_hot, where
it reads 0.5 % below, so that code sets both ends of the range (-1.27 % at ss_hot, +0.99 % at
ss_cold).

With low passives at ss_cold the calibrated cutoff sat at +1.91 % (2.2 MHz) and +2.31 %
(280 kHz), code 79, and the 10 mismatch samples missed both stretch rows. The term that grew
there was the charge current. Its PMOS steering switch held the charge copy's drain a VSG
above the replica, 0.68 to 0.70 V, where the cascode left saturation, and the copy ran 1.36
to 1.81 % below the sense copy over the ramp (res_mirror, ss_cold; 1.32 to 1.70 % at ss_hot,
0.09 to 0.12 % at tt). The model bench read the same, I_CHG 1.5 % below V_B / R_B. With NMOS
steering switches the drain follows the replica within 25 mV and the copy holds within
0.04 % of the sense copy at all five corners, and ss_cold found code 82 at +0.14 % and +0.74 %
with the trim then in place (1.465 pF). The comparator of the next section then moved the
codes up at tt and ss_hot, and the trim went to 1.414 pF to centre them again.

The random terms were each taken on their own by mismatch samples of the block alone
(runs/residual):

=====================================  =============  ==================================
Term                                   Size (sigma)   Run
=====================================  =============  ==================================
comparator offset                      0.25 %         res_comparator, tt, 30 samples,
                                       (0.99 mV)      SENSE as built; 0.93 mV at
                                                      ss_cold, 1.16 mV at ff_hot
mirror ratio                           0.117 %        res_mirror, tt, 30 samples,
                                                      NMOS steering
replica R x C                          0.064 %        res_rc
four integrators and arrays            0.08 %         res_filter, held code
random, in quadrature                  0.30 %
=====================================  =============  ==================================

The res_rc and res_filter terms were run with the comparator on BRANCH and not again.

The comparator's offset is over its budget of 2 mV at three sigma (0.67 mV). It was 2.03 mV
against SENSE as built with the earlier cell (1.04 um2 cross-coupled devices and 4 um2 diode
loads). A split by runs at tt put the preamplifier at 0.56 mV, the latch's input pair at
0.43 mV and its cross-coupled pair at 0.44 mV, all divided by a preamplifier gain of only
2.85. The cell now has 36 um2 diode loads, a 32 um2 latch pair and 4 and 8 um2 cross-coupled
devices (0.99 mV). Three further designs were run and none is kept (runs/residual/README.rst):
resistor loads (0.47 mV) and current sinks beside the diode loads (0.59 mV) both added up to
150 fF to REP, and a second gain stage (0.65 mV at tt, 0.61 mV at ss_cold) left ff_hot at
0.77 mV, where the latch's own offset at its input grew to about 5 mV for a cause not yet
found. The input pair stays at 36 um2, since it sets the comparator's share of the replica
node's capacitance. The comparator's delay does not enter, because the replica is held still
from the end of the charge to the latch.

The offset figure keeps every sample. An earlier bench left out one whose output was high at
the first latch. In that sample, and two more of 30 in the bench against SENSE, ngspice's
operating point left the SR latch's two NOR gates at their balance point (CMP near 0.6 V)
until the first latch, and the old measure took that level's drift for the trip. The first
decision was right in every sample, and a supply ramp from zero powered the latch up low in
20 of 20. QB's pull-up and OUT's pull-down are now twice as wide as their mirror images, so
the operating point puts CMP at a rail.

A gap of 0.7 to 1.9 % between the two cutoff codes after calibration came from the bench,
not the circuit. The .ac and .noise operating points were taken by optran with a source
ramp, which left IBIAS at 0.165 V and the OTAs starved. From rest at the full supply the two
codes sit within 0.6 % of each other at every corner, as the held-code run said.

Real-number model
-----------------

model/purcal_model.sv holds the calibration loop and the filter's cutoff as equations in
real numbers, with every number from a package (purcal_params) that the model bench
(purcal/model_bench.py, bench "model") writes from short decks of the blocks at the corner:

- The branch current is I_B = V_B / R_B, with the error amplifier's branch voltage V_B and
  the replica rarray's R_B (with its switch) from an .op of the calibration side.
- The charge copy I_CHG is the current into the replica node, held at the two Gauss points
  of its 0 to 0.40 V ramp, with the charge steered in, less the same with it steered out.
  With the charge steered out, that current is the node's leakage I_LEAK, read at code 0 and
  at each bit.
- The replica capacitance C_REP(code) is read at 1 MHz at code 0 and at each bit, and holds
  the fixed plate, the node's own capacitance and the units.
- The replica ends the charge at V_REP = (I_CHG x 8 T - I_LEAK x 9 T) / C_REP(code), with T
  the clock period, and the search keeps a bit while V_REP is above V_SENSE + V_OS. The
  comparator's threshold V_OS comes from a slow ramp.
- Each Tow-Thomas section of the filter follows from its two summing-node equations, with
  a = 1/A(s) of the OTA in its integrator (A0 and two poles fitted from 1 kHz to 10 MHz),
  the rarray conductances of each FSEL bit, the capbank as a series R and C for each bit at
  1 MHz, the trim, the phase lead and the summing node's capacitance. The cutoff is the
  half-power frequency against the gain two decades below it.
- LP switches the lead, A(s) and the summing node. The lead and the summing node come from
  the integrator less its OTA in each mode (61.3 and 184.8 Ohm at tt), and A(s) from the
  OTA with that network as its load, with LP low and high.

The same rtl/afc_sar.sv runs the search in Icarus against model/afc_replica.sv, which charges
and compares on the logic's own RESET, CHARGE and LATCH edges. In the same bench the
transistors calibrate and the filter's .ac gives their cutoff at the code found.

At tt (model bench, extracted capbank, the tt run of ``make sweep`` at c4e0dc2) both find
code 43. The model's 2.2 MHz cutoff is 2.2171 MHz against the transistors' 2.2100 MHz, +0.32 %
(row model_fc), and its own calibrated error is +0.78 % (row model_cal). In low power at FSEL
16 it gives 985.1 kHz against 986.2 kHz, -0.11 % (row model_lp_fc). The parameters read: A0 52.7 dB,
poles at 238 kHz and 60.8 MHz in full power, A0 57.5 dB, poles at 44.2 kHz and 22.8 MHz in
low power, I_CHG 0.005 % above V_B / R_B, comparator threshold +0.11 mV. At ss_cold
the same bench read I_CHG 0.07 % above V_B / R_B with the NMOS steering, where the PMOS
steering had read 1.5 % below.

``make sweep`` runs the model bench at the five corners, then model/purcal_sweep.sv on each
corner's package: the 64 FSEL codes at the code found (FSEL 0 to 16 also in low power), the
2.2 MHz cutoff at the code found at tt (uncalibrated), and the RC product swept from 0.45 to 1.75 of the corner's in steps of
0.1 LSB, where afc_sar searches again at every step. At each step the sweep prints the
continuous code where the replica would cross the threshold (the crossing) and the code
found. The search keeps the largest code below the crossing, so code minus crossing runs from
-1 to 0 LSB: a truncation (review finding 10). The trim's half unit shifts the filter by half
a unit, and code + 0.5 minus crossing then stays within 0.5 LSB at every corner, which is a
rounding. The sweep also gives the 2.2 MHz cutoff with the half unit taken out of the trim,
the truncating design. Steps where the search railed (CAL_SAT) are left out of the LSB
figures. The table is written by purcal/sweep.py:

.. include:: model_sweep.rst

Search logic and its flow
-------------------------

afc_sar also holds the low-power gate. LP is LOWP while FSEL is at most 16 (978 kHz) and
stays low above it, so no cutoff code can leave the filter short of OTA bandwidth. Unlike the
other outputs, LP is decoded and not registered, because it must follow FSEL and LOWP while
RST_N holds the search in reset and after CAL_DONE, when the clock may be stopped.

The logic bench (benches/logic_tb.sv, bench "logic", Icarus) runs afc_sar against the model
at the design values of model/nominal_params.sv and checks the code against the one the
model's equations predict for 64 RC spreads from 0.55 to 1.60, both rails with CAL_SAT among
them, a reset in the middle of a search, clocks that stop and restart, FSEL changes after
calibration, and RST_N released within 0.5 ns of a clock edge. It checks LP at every FSEL
code with LOWP low and high, with RST_N low and after CAL_DONE, each with the clock running
and stopped, and it moves FSEL and LOWP across the mode boundary 16 times during three
searches, whose codes must stay the model's. No other output may move with FSEL or LOWP.
The bench now makes 1601 checks. The reset test (benches/logic_reset_tb.sv) counts outputs
that are X or Z after reset, with the clock running and stopped low or high.

flow/run_flow.py takes rtl/afc_sar.sv through the kit's stock OpenROAD flow (platform
ihp-sg13g2) with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5 % derate on
cells and nets, and a hold margin of 0.1 ns. The clock is constrained at 50 ns, a margin of
30 % under the bench's 71.05 ns (14.074 MHz), for a bench clock that runs fast or off its
duty cycle. REP changes on the falling edge, so its paths have 25 ns of the constraint,
against 35.5 ns at the bench's clock. Inputs arrive and outputs leave 10 ns from the edge.
FSEL and LOWP take the same budgets although they are static pins, so the gate to LP has
30 ns and stays timed. The routed block holds 35 flops, and the flow reads +14.24 ns of setup
slack, +0.20 ns of hold slack and no routing violations, in about two minutes (bench "flow",
with the LOWP gate). OpenSTA on the same routed netlist and SDC puts the slowest path to LP,
from FSEL[3], at 0.73 ns at the slow corner, with +29.27 ns of setup slack and +1.13 ns of
hold slack. The budgets of the ports are not made to follow the clock tree's latency
('signoff help closing'), because no block sign-off judges this logic: its rows read the
flow's own reports.

Results
-------

The README's results table is written by ``make results`` from the spec table of the last
whole sign-off. In CI of 0fc1c06 (filter bench, extracted array, NMOS steering, trim
1.414 pF, the switched phase lead), without mismatch the calibrated cutoff sits at +0.45 %
(2.2 MHz code) and +0.50 % (280 kHz code) at tt, and within -1.26 % (ss_hot, 280 kHz) to
+0.97 % (ss_cold, 280 kHz) over the five corners. With 10 mismatch samples at every corner it
runs from -1.02 to +0.44 % at 2.2 MHz and from -1.37 to +1.05 % at 280 kHz, inside the
stretch rows' 2 %. In low power it runs from -0.89 to +0.98 % over FSEL 0 and 16 with the
same samples (row lp_fc). The residual table above splits the nominal figures. The start-up
bench, the whole circuit in one transient, reaches the filter bench's code at every corner
(43, 82, 79, 13 and 17).

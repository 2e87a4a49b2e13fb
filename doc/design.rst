purcal design
=============

purcal is a 4th-order Butterworth low-pass filter for a receiver's baseband, on IHP SG13G2.
Two fully differential Tow-Thomas biquads (Q = 0.541 and 1.307) run at unity DC gain. A 6-bit
resistor code (FSEL) sets the cutoff, f(n) = 280 kHz x (1 + 12n/77), and a 7-bit capacitor
code (CCODE), found by an on-chip loop, cancels the spread of the RC product. Everything runs
from one supply of 1.08 to 1.32 V, from -40 to 105 C.

Every figure below names its bench and corner, and all of them are on the schematic. No block
is drawn yet.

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

The capbank holds a fixed plate of 11.75 pF and 127 units of 67.2 fF, switched on the
virtual-ground side by NMOS switches of 1.6 um per unit at L = 0.13 um. Code 48 with the trim
is the nominal 16 pF, and the range runs from 12.8 to 21.33 pF. L = 0.13 um has twice the Ron
of L = 0.26 um here, but a fifth of its off leakage at ff_hot (1.7 against 8.7 nA/um), and
that leakage matters in the replica (see below). Ron x C is 0.38 ns for every bit at
ss_cold.

OTA
---

The OTA is a two-stage Miller amplifier. The first stage is a PMOS pair (480/1 um, 188 uA a
side, gm/ID 16 at tt) with cascoded NMOS loads, and the second stage is an NMOS common-source
device (36/0.5 um, 360 uA) against a PMOS source. A resistive sense (40 kOhm a side) and a
degenerated PMOS pair close the common-mode loop. The VCM side of that pair feeds the
first-stage outputs directly, so an OTA whose outputs sit at VDD has its first-stage outputs
pulled up and its second stage turned on, and cannot stay latched there.

The Miller capacitor is 3.75 pF a side. Its zero sits below the loop crossover, so the
crossover follows gm1 x gm2 x Rz. With an rppd alone the crossover spread 2:1 over the
corners and the phase margin at 21.33 pF fell to 55.6 degrees. The nulling resistor is
therefore a triode NMOS (gate one diode above a replica of the second-stage gate) in series
with a 370 Ohm rppd. The NMOS part falls where gm rises, which holds the crossover between
100 and 135 MHz at every corner.

==========================================  =========  =========  =========
OTA in the loop bench (schematic)           ss_cold    tt         ff_hot
==========================================  =========  =========  =========
lowest phase margin, codes 0 and 127 (deg)  73.4       71.8       68.6
lowest common-mode phase margin (deg)       79.5       76.0       64.9
==========================================  =========  =========  =========

Calibration
-----------

The error amplifier (afc_ea, five transistors, PMOS input) forces VREF onto a fixed rarray
branch through a cascoded PMOS drive (afc_mirror). A copy of that current, 11.3 uA at tt,
charges the replica capbank from its switch side for eight periods of the 14.074 MHz clock,
with its common plate at VSS. The comparator (afc_cmp: preamplifier, StrongARM latch, SR
latch) then decides whether the replica voltage is above the branch voltage, and the search
logic (rtl/afc_sar.sv) keeps or clears the bit under test.

The comparator takes the branch voltage itself, not VREF, as its reference. The error
amplifier has only about 38 dB of gain, so the branch misses VREF by -4.7 mV at ss_cold and
+3.7 mV at ff_hot (filter bench), and comparing against the branch cancels that error out of
the calibrated product.

The replica node carries capacitance that the filter's integrators do not see (comparator
input, switch junctions on the switch side, mirror, reset switch, wiring). The integrators'
trim is that amount plus half a unit, 1.049 pF, so the search rounds instead of truncating.
The extra capacitance was measured at tt from charge runs with 0.5 pF added
(runs/replica_cap).

The search logic runs a 28-period start, then seven steps of 12 periods (reset with every
replica bit closed, 8 charge, settle and latch, update), 112 periods in all. It is built with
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
margin at ss_cold is thin (31 mV) and holds only because the replica stops at about 0.4 V.

The rarray switches use L = 0.26 um, which has the lowest Ron x W/L at ss_cold of the
lengths swept. The capbank switches use L = 0.13 um for the leakage reason above.

Results at the three corners
----------------------------

All from the filter bench (``signoff sim signoff/purcal.toml filter --corner C --samples 0``),
on the schematic, without mismatch.

=================================  =========  =========  =========  ==========
Figure                             ss_cold    tt         ff_hot     Limit
=================================  =========  =========  =========  ==========
code read back                     9          47         92
cutoff error, 2.2 MHz code (%)     +0.14      +0.93      +2.43      +-4
cutoff error, 280 kHz code (%)     -1.78      -0.85      +0.92      +-4
uncalibrated error, code 48 (%)    -16.6      +0.48      +21.8      reported
attenuation at 8 MHz (dB)          46.1       45.8       45.1       >= 35
input noise, 20 kHz-2.2 MHz (uV)   79.7       86.8       94.7       <= 100
supply power (mW)                  4.66       6.20       7.75       <= 8 (tt)
Ron/R, replica branch (%)          1.21       0.82       0.84
Ron/R, filter input branch (%)     1.26       0.81       0.81
=================================  =========  =========  =========  ==========

The 2.2 MHz code sits 1.5 to 1.9 % above the 280 kHz code at every corner. This is the OTAs'
finite bandwidth: at a 100 to 135 MHz crossover the Q enhancement of the Q = 1.307 stage
raises the cutoff, as the plan budgets (+1.4 % at 100 MHz).

The ff_hot corner is about 1.5 % higher than tt at both codes. Part of it is the off leakage
of the replica's capbank switches, which drains charge into the off units and makes the
replica look larger, so the search picks a smaller code. Doubling every capbank switch moves
the ff_hot code from 92 to 77 (runs/switch_width), so the replica's fixed trim does not follow
the switches' own capacitance and leakage. That is open, and the drawn capbank must be
measured on the replica node after extraction before the trim is fixed.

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

The capbank holds a fixed plate of 12.15 pF and 127 units of 67.2 fF, switched on the
virtual-ground side by NMOS switches of 1.6 um per unit at L = 0.13 um. Code 48 with the trim
is the nominal 16 pF, and the range runs from 12.8 to 21.33 pF. L = 0.13 um has twice the Ron
of L = 0.26 um here, but a fifth of its off leakage at ff_hot (1.7 against 8.7 nA/um), and
that leakage matters in the replica (see below). Ron x C is 0.38 ns for every bit at
ss_cold.

Each integrating capacitor (capbank and trim) has a 58 Ohm rppd in series on the output
side. The OTAs' finite bandwidth raises the cutoff through Q enhancement of the Q = 1.307
stage, and the effect grows with frequency. Without the resistor the 2.2 MHz code read 1.8 %
above the 280 kHz code at tt, and the resistor's phase lead (0.93 ns with 16 pF) cancels
that.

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
crossover follows gm1 x gm2 x Rz. With an rppd alone the crossover spread 2:1 over the
corners and the phase margin at 21.33 pF fell to 55.6 degrees. The nulling resistor is
therefore a triode NMOS (gate one diode above a replica of the second-stage gate) in series
with a 370 Ohm rppd. The NMOS part falls where gm rises, which holds the crossover between
about 90 and 120 MHz in the filter at every corner (loop bench).

==========================================  =========  =========  =========
OTA in the filter (schematic)               ss_cold    tt         ff_hot
==========================================  =========  =========  =========
lowest phase margin, codes 0 and 127 (deg)  71.9       70.8       68.4
lowest common-mode phase margin (deg)       79.7       75.7       64.2
output common-mode error after start-up     2.0        2.8        10.7
(mV)
==========================================  =========  =========  =========

The phase margins come from the loop and cmloop benches at FSEL 63, and the common-mode
error from the start-up bench. The lowest phase margin is the output OTA's (biquad 2,
integrator 2) at capacitor code 127, at every corner.

Calibration
-----------

The error amplifier (afc_ea, five transistors, PMOS input) forces VREF onto a fixed rarray
branch through a cascoded PMOS drive (afc_mirror). A copy of that current, 11.3 uA at tt,
charges the replica capbank from its switch side for eight periods of the 14.074 MHz clock,
with its common plate at VSS. The comparator (afc_cmp: preamplifier, StrongARM latch, SR
latch) then decides whether the replica voltage is above the branch voltage, and the search
logic (rtl/afc_sar.sv) keeps or clears the bit under test.

The comparator takes the branch voltage itself, not VREF, as its reference. The error
amplifier has only about 31 dB of gain, so the branch misses VREF by -4.8 mV at ss_cold and
+4.0 mV at ff_hot (filter bench), and comparing against the branch cancels that error out of
the calibrated product. A 10 pF capacitor from the amplifier's output to VDD makes its output
pole dominant, and the loop crosses near 1 MHz with 62 to 71 degrees of phase margin (ealoop).

The replica node carries capacitance that the filter's integrators do not see (comparator
input, switch junctions on the switch side, mirror, reset switch, wiring). The integrators'
trim is that amount plus half a unit, 0.652 pF, so the search rounds instead of truncating.
The extra capacitance, 0.618 pF at code 48, was measured at tt from charge runs with 0.5 pF
added (runs/replica_cap, with the capbank's first fixed plate). The same deck on the design
as it stands reads 0.530 pF, so the method itself is uncertain by about 0.1 pF, 0.6 % of the
cutoff. It grows by about 2 to 3 fF a unit with the code, because the
switched-in units' switch junctions charge with the replica but sit at the virtual ground in
the filter.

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
margin at ss_cold is thin (31 mV) and holds only because the replica stops at about 0.4 V.

The rarray switches use L = 0.26 um, which gives the lowest Ron for a given width at ss_cold of the
lengths swept. The capbank switches use L = 0.13 um for the leakage reason above.

Results at the three corners
----------------------------

All from the filter bench (``signoff sim signoff/purcal.toml filter --corner C --samples 0``),
on the schematic, without mismatch.

=================================  =========  =========  =========  ==========
Figure                             ss_cold    tt         ff_hot     Limit
=================================  =========  =========  =========  ==========
code read back                     8          45         89
cutoff error, 2.2 MHz code (%)     -1.35      -0.27      +1.47      +-4
cutoff error, 280 kHz code (%)     -1.60      -0.28      +1.66      +-4
uncalibrated error, code 48 (%)    -18.3      -1.53      +19.4      reported
attenuation at 8 MHz (dB)          46.2       45.7       45.0       >= 35
input noise, 20 kHz-2.2 MHz (uV)   80.1       87.1       94.9       <= 100
supply power (mW)                  4.66       6.19       7.74       <= 8 (tt)
Ron/R, replica branch (%)          1.21       0.82       0.84
Ron/R, filter input branch (%)     1.28       0.82       0.82
=================================  =========  =========  =========  ==========

The corners spread the calibrated cutoff over 3 %, from -1.6 % at ss_cold to +1.7 % at
ff_hot, at both codes alike. Two causes are known. At ff_hot the replica's off capbank
switches still leak 1.7 nA/um from the replica node into the off units, so the replica looks
larger and the search stops low (runs/replica_cap shows the charge 2.9 % short at code 0 and
2.4 % short at code 48). The replica node's extra capacitance also moves with the corner.
Both are open. Wider capbank switches make both worse (runs/switch_width moves the ff_hot
code from 89 to 81 and the cutoff by +3.7 %), so the drawn capbank must be measured on the
replica node after extraction before the trim is final.

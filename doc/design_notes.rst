Design notes
============

Failures met while building the circuit, with their cause and fix.

Switch junction areas a million times too large
  The replica branch stayed near 0 V after the supply ramp, although the
  operating point was right. The rarray expressions gave ``as`` and ``ad`` as
  ``W*0.29`` with W in metres, so each switch carried about 5 nF of junction
  capacitance. The expressions now multiply by ``0.29u``.

Long PMOS in the PSP model
  A 14/12 um drive device let its drain swing to -2.3 V during the supply ramp,
  with no path that could do so. Devices of L = 4 um and below do not show it, so
  the drive and copy devices are three 14/4 um devices in series.

Cascode bias diode not connected
  The mirror's cascode gates sat at VDD and no current reached the replica. The
  diode and the bias sink were on different nets. Both are now the IB pin.

Comparator decided the wrong way inside the loop
  Alone, the comparator resolved 5 mV correctly. With the replica and a kit
  buffer on its clock it resolved 8 mV the wrong way, because StrongARM kickback
  through the low-gain preamplifier and the unequal load of the NAND latch on its
  two outputs outweighed the input. The preamplifier loads are now 1/4 um (gain
  about 3, latch inputs near 0.55 V), and two equal inverters isolate the latch
  outputs from an SR latch of NOR gates.

Error amplifier offset over corners
  The five-transistor amplifier has about 38 dB of gain, and its output must sit
  0.16 V away from its balanced point at ss_cold and ff_hot, so the branch voltage
  missed VREF by -4.4 mV and +4.2 mV (about 1 %). The comparator now compares the
  replica with the branch voltage itself instead of VREF, so the amplifier's
  offset and finite gain cancel out of the calibrated RC product.

Replica node capacitance larger than planned
  With a 184 fF trim the loop converged on code 32 at tt instead of near 46. The
  replica node carries 1.015 pF beyond the capbank's capacitance in the filter use
  (comparator input 0.31 pF, capbank switch junctions and channels 0.19 pF, mirror,
  reset switch and wiring the rest), measured from charge runs at codes 42, 43 and
  46 after a full 30-period start. A first measurement after only two reset periods
  read 0.83 pF, because the error amplifier had not settled, and left the 280 kHz
  cutoff 1.25 % high. The trim was then set to 1.049 pF (1.015 pF plus half a
  unit). That value was later found to hold a charge-injection error as well
  (see below).

Replica branch current high at ff_hot
  With the first rarray wiring the loop converged on code 116 at ff_hot and both
  cutoffs came out 6 to 7 % low, with the OTA replaced by an ideal stand-in as
  well (runs/ota_gain_effect). The replica branch read 30.46 kOhm against
  32.75 kOhm for the same branch in the filter. Its binary branches had their far
  end at VSS, so their off switches saw 0.4 V with the source at 0 V and leaked
  8.7 nA/um at 105 C. The binary branches now have their own far-end pin (ABIN),
  which the filter ties to A and the replica ties to its branch node.

Capbank off switches leaking in the replica at ff_hot
  After the rarray fix the ff_hot code was 89 and both cutoffs still about 2 %
  high. The replica's charge fell from 7.07 pC at code 127 to 6.61 pC at code 0,
  against 6.97 pC from its branch current. The off bits' switches, at L = 0.26 um,
  leak 8.7 nA/um at 105 C from the replica node into the off units, so the
  replica looks larger than it is and the search stops low. At L = 0.13 um the
  leakage is 1.7 nA/um, and the switches are now 1.6 um per unit at that length.
  The ff_hot code rose to 92. The rest of the leakage is still there
  (runs/replica_cap).

OTA phase margin below 60 degrees at 21.33 pF
  The first OTA had 58.4, 55.6 and 57.3 degrees at ss_cold, tt and ff_hot with
  the 21.33 pF end of the range, and 46 degrees in its common-mode loop at
  ff_hot. The Miller zero sits below the crossover, so the crossover follows
  gm1 x gm2 x Rz, and an rppd nulling resistor let it spread 2:1 over the
  corners. The nulling resistor is now a triode NMOS, biased one diode above a
  replica of the second-stage gate, in series with a short rppd, and the Miller
  capacitor is 3.75 pF. The loop bench now reads 68.4 to 82.8 degrees.

Replica code changed on the edge that opened the reset
  The loop settled about four codes below the code where the replica voltage
  crosses the branch voltage. The search logic set the trial code on the same
  clock edge that opened the reset switch and started the charge, so the
  switches of the bits being cleared dumped their channel charge onto the
  replica during the charge window. A static run showed the replica 8.2 mV lower
  at tt than with the code set before the reset opened (runs/replica_cap,
  decision deck). The first trim, measured on the old switches, was 0.4 pF too
  large and hid most of the error at tt. The replica code now changes on the
  falling clock edge in the middle of the reset period, the reset switch is
  5/0.13 um so that half a period empties the replica, and the trim is
  0.652 pF, measured again at code 48.

Error-amplifier loop at 27 to 39 degrees
  The ealoop bench read a phase margin of 32, 27 and 39 degrees at tt, ss_cold
  and ff_hot with a 3.2 MHz crossover. The amplifier's output pole, set by the
  gates of the drive and copy stacks, was not far enough below the pole of the
  branch node. A 10 pF capacitor from the amplifier's output to VDD now makes it
  dominant, and the crossover is near 1 MHz with 62 to 71 degrees.

Cutoff at the 2.2 MHz code 1.8 % above the 280 kHz code
  With the replica fixed, tt read +1.86 % at 2.2 MHz and +0.04 % at 280 kHz.
  The OTAs' finite bandwidth raises the cutoff through Q enhancement, which
  grows with frequency. A 58 Ohm rppd in series with each integrating capacitor
  gives a phase lead that cancels it, and tt now reads -0.27 % at both codes.

Output common mode 21 mV low at ff_hot
  The start-up bench recovered from outputs at VDD within 0.3 us at every
  corner, but then read a common-mode error of 21.4 mV at ff_hot, which the
  normal operating point has as well. The CMFB's load mirror (XM3P against
  XMC3) ran at a ratio of 7.74 instead of 8, because the replica cascode's drain
  sat at the diode voltage, 0.14 V above the first-stage outputs, and its source
  sat higher too (0.155 V against 0.147 V), with both mirror devices close to
  triode at that VDS. The degenerated CMFB pair then needed
  0.8 uA of imbalance. A 4 kOhm rppd now drops XMC5's drain to about the
  first-stage output level, and the error is 10.7 mV at ff_hot and 2.8 mV at tt
  (start-up bench).

im3 at ss_cold stopped on a too small timestep after a reordering
  With the whole-circuit benches' common sources moved into one shared file,
  which changed only the order of the elements, the im3 bench at ss_cold
  stopped at 0.42 us, during the supply ramp, with "timestep too small". The
  benches went back to their own order, with which every corner runs. The cause
  inside the ramp was not found, so this bench's convergence at ss_cold depends
  on the netlist order and is open.

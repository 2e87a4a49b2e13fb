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
  cutoff 1.25 % high. The trim is now 1.049 pF (1.015 pF plus half a unit) and the
  capbank's fixed plate 11.75 pF.

Replica branch current high at ff_hot
  With the first rarray wiring the loop converged on code 116 at ff_hot and both
  cutoffs came out 6 to 7 % low, with the OTA replaced by an ideal stand-in as
  well (runs/ota_gain_effect). The replica branch read 30.46 kOhm against
  32.75 kOhm for the same branch in the filter. Its binary branches had their far
  end at VSS, so their off switches saw 0.4 V with the source at 0 V and leaked
  8.7 nA/um at 105 C. The binary branches now have their own far-end pin (ABIN),
  which the filter ties to A and the replica ties to its branch node.

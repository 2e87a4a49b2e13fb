Filter bench split against the whole-circuit transient
======================================================

The filter bench (purcal/filter_split.py) runs the calibration transient on the calibration
side alone (design/calibration_top.sp with the search logic, and the switches of the filter's
eight capbanks on the code nets), then the filter's .ac and .noise on a second netlist at the
code read back. benches/filter.sp, the whole circuit in one transient, is kept as the
reference. Both are run from the project's root after ``make corners logic``::

   signoff sim runs/filter_split/compare.toml reference --corner CORNER --samples 0 -j 1 --out build/split_work/reference_CORNER
   signoff sim runs/filter_split/compare.toml split --corner CORNER --samples 0 -j 1 --out build/split_work/split_CORNER

Both netlists of a sample get the same seed from the sign-off header, and ngspice draws in
netlist order. The calibration side comes first in both, in purcal.sp's order, so every one
of its devices draws what it draws in the whole circuit, and the filter in the second netlist
draws what it draws there too. A listing of the expanded netlists at seed 3, tt, showed the
same width, length, threshold and mobility draws for all 630 devices that the whole circuit
and the calibration netlist share.

Figures on the schematic capbank, without mismatch, with the comparator on SENSE, the trim at
1.512 pF and both calibration transients at trtol 20. The split bench takes its filter power
at the operating point and its 2.2 MHz operating points from 1.5 us of optran. The time is
one run, with four other ngspice runs beside it on eight cores.

=========  =====  ====  =============  =============  ========  ======
Corner     Bench  Code  2.2 MHz code   280 kHz code   Noise     Time
                        error          error
=========  =====  ====  =============  =============  ========  ======
tt         ref.   49    -0.2262 %      -0.1906 %      70.87 uV  154 s
tt         split  49    -0.2257 %      -0.1902 %      70.87 uV  68 s
ss_cold    ref.   19    -1.1175 %      -1.2440 %      65.21 uV  129 s
ss_cold    split  19    -1.1164 %      -1.2453 %      65.21 uV  65 s
ff_hot     ref.   89    -0.8706 %      -0.4683 %      77.36 uV  166 s
ff_hot     split  89    -0.8703 %      -0.4672 %      77.36 uV  62 s
ss_hot     ref.   13    +0.1724 %      -0.3220 %      83.79 uV  128 s
ss_hot     split  13    +0.1730 %      -0.3211 %      83.79 uV  51 s
ff_cold    ref.   21    -1.6842 %      -1.6505 %      64.10 uV  164 s
ff_cold    split  21    -1.6832 %      -1.6496 %      64.10 uV  71 s
=========  =====  ====  =============  =============  ========  ======

The two benches read back the same code at every corner, and their cutoffs agree within
0.0013 %. The same comparison with the comparator on BRANCH, the trim at 1.379 pF, the split
calibration at trtol 7 and the reference at the trtol of 1 that ngspice sets beside a code
model (reference 473 to 678 s a run) also gave the same codes, with cutoffs within 0.002 %.
The reference deck first stopped at ss_cold on its first operating point; it now has
rshunt=1e12 as the other whole-circuit benches do. The earlier runs of this comparison (tt,
ss_cold and ff_hot) took the .ac operating point by optran with a source ramp, which left the
OTAs starved (doc/design_notes.rst), and gave a dead filter at ff_hot.

The im3 bench is split the same way (compare.toml, im3_reference and im3_split). At tt, with
the first trim (1.645 pF), both read back code 51, and IM3 was -96.56 dBc whole and
-97.21 dBc split, in 955 s and 170 s. The split bench starts its tones after the power-up and
measures one 10 us window from 4 us, where the whole circuit measured from 12 us, after the
calibration.

The calibration deck now has ngspice's trtol for XSPICE devices set back to 7
(``set xtrtol=7``; ngspice prints "Reducing trtol to 1 for xspice 'A' devices" without it),
and the capbanks' switches on the code nets as one device a bit. At tt on the extracted
array the deck took 480 s as it was, 191 s with the load summed, and 111 s with both, with
the same code, 44, and the same power within 0.01 %. It now runs at trtol 20
(runs/README.rst, operating point and time step of the filter bench).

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

Figures on the schematic capbank, without mismatch, with the .ac operating points taken
from rest at the full supply and the trim at 1.379 pF. The time is one core, with about
seven other ngspice runs beside it on eight cores.

=========  =====  ====  =============  =============  ========  ======
Corner     Bench  Code  2.2 MHz code   280 kHz code   Noise     Time
                        error          error
=========  =====  ====  =============  =============  ========  ======
tt         ref.   51    -0.4503 %      -0.4239 %      70.88 uV  565 s
tt         split  51    -0.4500 %      -0.4244 %      70.88 uV  180 s
ss_cold    ref.   21    -1.3776 %      -1.5070 %      65.22 uV  473 s
ss_cold    split  21    -1.3766 %      -1.5083 %      65.22 uV  167 s
ff_hot     ref.   90    -0.6139 %      -0.1958 %      77.35 uV  581 s
ff_hot     split  90    -0.6138 %      -0.1953 %      77.35 uV  153 s
ss_hot     ref.   13    +1.2961 %      +0.7722 %      83.75 uV  577 s
ss_hot     split  13    +1.2967 %      +0.7730 %      83.75 uV  138 s
ff_cold    ref.   23    -1.9281 %      -1.9038 %      64.11 uV  678 s
ff_cold    split  23    -1.9272 %      -1.9030 %      64.11 uV  188 s
=========  =====  ====  =============  =============  ========  ======

The two benches read back the same code at every corner, and their cutoffs agree within
0.002 %. The reference deck first stopped at ss_cold on its first operating point; it now has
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
the same code, 44, and the same power within 0.01 %.

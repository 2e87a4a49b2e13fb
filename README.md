# purcal

purcal is a 4th-order active-RC Butterworth low-pass filter for a receiver's baseband, on
IHP SG13G2. Its cutoff is set from 280 kHz to 3 MHz by a 6-bit resistor code, and an on-chip
loop calibrates the RC product against a bench clock, so the cutoff stays within 4 % of the
programmed value from -40 to 105 C and 1.08 to 1.32 V. Everything is transistors on the kit's
devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and sg13g2 standard cells, and the
search logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator. The
capacitor array (capbank) is drawn, clean in DRC and LVS, and every bench simulates its
extracted netlist for the replica and all eight filter arrays.

```
             FSEL[5:0]                                 CCODE[6:0], CAL_DONE, CAL_SAT
                |                                              ^
  INP/INN --> [ biquad 1, Q 0.541 ] --> [ biquad 2, Q 1.307 ] --+--> OUTP/OUTN
                ^  capacitor code to 4 integrators (8 capbanks)  |
                |                                                |
  VREF --> afc_ea --> afc_mirror drive --> rarray branch (R0)    |
                        | copy                                   |
                        v                                        |
              replica capbank, charged 8 clock periods           |
                        |                                        |
                        v                                        |
              afc_cmp (preamplifier, StrongARM, SR latch) --> afc_sar (CLK, RST_N)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | differential input, common mode at VREF, from a source of 100 Ohm a side |
| OUTP, OUTN | output | differential output, common mode at VREF, into 1 pF a side and 50 kOhm |
| VREF | input | reference and common mode, 0.40 V from the bench |
| IBIAS | input | bias current, 10 uA sourced into the pin |
| CLK | input | calibration clock, 14.074 MHz (71.05 ns) from the bench |
| RST_N | input | reset, active low; calibration starts when it is released |
| FSEL5..FSEL0 | input | cutoff code n, f = 280 kHz x (1 + 12n/77); 44 gives 2.2 MHz |
| CCODE6..CCODE0 | output | capacitor code found by the calibration |
| CAL_DONE | output | high once the search has ended |
| CAL_SAT | output | high when the code ended at 0 or 127 |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

The table below is written by `make results` from signoff's spec/table.md and
spec/values.csv of the last whole sign-off (`.ci/run`, or `signoff run` on both
configurations). The one below is from `.ci/run` on a clean clone of commit cd2a49a, with an
empty HOME: 49.4 minutes on eight cores, 183.2 core-minutes of signoff's runs. signoff's
status column says "on the schematic" for every row of purcal, a configuration of kind
models, although its benches hold the extracted capbank. Every bench that holds a capbank simulates the extracted array, and the
other blocks are schematics. doc/design.rst explains the figures and runs/README.rst holds
the design runs behind them.

<!-- results: written by make results from signoff's spec/table.md, not by hand -->
**purcal**: SIGNOFF OPEN, from `build/signoff/purcal`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated cutoff error at the 2.2 MHz code | at least -4, at most 4 | -1.7821 | % | ss_cold sample 10 | -1.7821 | 1.0516 | met on the schematic |
| Calibrated cutoff error at the 280 kHz code | at least -4, at most 4 | -1.6461 | % | ss_cold sample 10 | -1.6461 | 1.4257 | met on the schematic |
| Whole circuit calibrates and sets both cutoffs, typical | at least -4, at most 4 | 0.095468 | % | tt | 0.0064593 | 0.095468 | met on the schematic |
| Whole circuit calibrates and sets both cutoffs, every corner | at least -4, at most 4 | 1.698 | % | ss_hot | -0.96821 | 1.698 | met on the schematic |
| Attenuation at 8 MHz relative to the passband | at least 35 | 45.292 | dB | ff_hot | 45.292 | 45.984 | met on the schematic |
| Input-referred noise, 20 kHz to 2.2 MHz, by .noise | at most 100 | 83.748 | uV | ss_hot | 64.088 | 83.748 | met on the schematic |
| IM3, tones at 700 and 800 kHz of 100 mV peak differential each | at most -60 | -81.543 | dBc | ff_hot | -101.19 | -81.543 | met on the schematic |
| Phase margin of each OTA in its integrator, 3 MHz code, capacitor code 0 and 127 | at least 60 | 68.379 | deg | ff_cold ccode=127 | 68.379 | 86.766 | met on the schematic |
| Phase margin of each OTA's common-mode loop | at least 45 | 63.919 | deg | ff_hot | 63.919 | 83.562 | met on the schematic |
| Phase margin of the calibration error-amplifier loop | at least 45 | 58.947 | deg | ff_cold | 58.947 | 74.824 | met on the schematic |
| Supply power from the transient, filter running, calibration done | at most 8 | 6.3 | mW | tt | 6.3 | 6.3 | met on the schematic |
| Model cutoff against transistors, 2.2 MHz code, calibrated | at least -2, at most 2 |  | % |  |  |  | not measured |
| Self-checking RTL bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs that are unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Setup slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Calibrated cutoff error at the 2.2 MHz code, tight | at least -2, at most 2 | -1.7821 | % | ss_cold sample 10 | -1.7821 | 1.0516 | met on the schematic (stretch) |
| Calibrated cutoff error at the 280 kHz code, tight | at least -2, at most 2 | -1.6461 | % | ss_cold sample 10 | -1.6461 | 1.4257 | met on the schematic (stretch) |
| IM3, tight | at most -66 | -81.543 | dBc | ff_hot | -101.19 | -81.543 | met on the schematic (stretch) |
| Cutoff error before calibration, nominal capacitor code, 2.2 MHz code | no limit | -2.0139 | % | tt sample 1 | -19.01 | 18.345 | measured on the schematic (stretch) |
| Output common-mode error after a power-up that starts with every OTA output at VDD, which the filter must leave | at most 20 | 12.114 | mV | ff_hot | 0.8837 | 12.114 | met on the schematic |
| Calibrated capacitor code's distance from code 0 or 127, every corner | at least 4 | 10 | codes | ss_hot | 10 | 48 | met on the schematic |
| Calibrated capacitor code's distance from code 0 or 127, with mismatch | at least 4 | 15 | codes | ss_cold sample 4 | 15 | 50 | met on the schematic |

Every value of purcal by corner: least to greatest, and in parentheses the count where a row has several values (samples, codes or OTAs).

| Row | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| atten_8m | 45.54 | 45.98 | 45.29 | 45.63 | 45.83 |
| cm_pm | 75.68 to 76.99 (4) | 80.25 to 83.56 (4) | 63.92 to 66.89 (4) | 74.84 to 77.15 (4) | 81.56 to 82.44 (4) |
| code_margin | 44 | 17 | 48 | 10 | 18 |
| code_margin_samples | 42 to 44 (10) | 15 to 18 (10) | 47 to 50 (10) |  |  |
| ea_pm | 66.54 | 62.13 | 70.95 | 74.82 | 58.95 |
| fc_280k | -0.05847 to 1.143 (10) | -1.646 to 0.6574 (10) | -0.2088 to 1.426 (10) |  |  |
| fc_280k_tight | -0.05847 to 1.143 (10) | -1.646 to 0.6574 (10) | -0.2088 to 1.426 (10) |  |  |
| fc_2m2 | -0.179 to 1.052 (10) | -1.782 to 0.6882 (10) | -0.7058 to 0.712 (10) |  |  |
| fc_2m2_tight | -0.179 to 1.052 (10) | -1.782 to 0.6882 (10) | -0.7058 to 0.712 (10) |  |  |
| func_corners | 0.006459 to 0.09547 (2) | -0.9682 to -0.9005 (2) | 0.1421 to 0.6167 (2) | 1.121 to 1.698 (2) | -0.9522 to -0.8314 (2) |
| func_tt | 0.006459 to 0.09547 (2) |  |  |  |  |
| im3 | -97.99 | -100.5 | -81.54 | -86.43 | -101.2 |
| im3_tight | -97.99 | -100.5 | -81.54 | -86.43 | -101.2 |
| noise | 70.87 | 65.22 | 77.33 | 83.75 | 64.09 |
| pm | 70.13 to 81.94 (8) | 70.31 to 82.56 (8) | 69.43 to 83.01 (8) | 73.23 to 86.77 (8) | 68.38 to 78.56 (8) |
| power | 6.3 |  |  |  |  |
| startup | 2.5 | 2.655 | 12.11 | 6.268 | 0.8837 |
| uncal_spread | -2.426 to -2.014 (10) | -19.01 to -18.58 (10) | 17.84 to 18.35 (10) |  |  |

**capbank**: SIGNOFF PASS, from `build/signoff/capbank`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest code step error over all 128 codes | at most 0.5 | 0.31879 | LSB | tt sample 3 | 0.2922 | 0.31879 | met |
| Drawn area of the array | no limit | 36639 | um2 | the bounding box of capbank | 36639 | 36639 | measured (stretch) |
| Largest code step error over all 128 codes, every corner, with the units' mismatch | at most 0.5 | 0.34695 | LSB | ff_hot sample 3 | 0.26827 | 0.34695 | met |

Every value of capbank by corner: least to greatest, and in parentheses the count where a row has several values (samples, codes or OTAs).

| Row | tt | ss_cold | ff_hot | ss_hot | ff_cold | layout |
|---|---|---|---|---|---|---|
| area |  |  |  |  |  | 3.664e+04 |
| dnl | 0.2922 to 0.3188 (10) |  |  |  |  |  |
| dnl_corners | 0.2922 to 0.3188 (10) | 0.2683 to 0.2951 (10) | 0.3206 to 0.3469 (10) | 0.2683 to 0.295 (10) |  |  |

<!-- end of results -->

The first operating point of the whole-circuit benches is taken at a supply of 0 V, where
every capbank switch is off. Each bit's switch-side node then touches only an off switch and
a capacitor, and the kit's PSP devices add no conductance there, so the matrix is nearly
singular and Newton, gmin and source stepping depend on the element order. The benches give
ngspice `rshunt=1e12` (1 pA/V a node, far below any current of the circuit), which makes the
first operating point solve by gmin stepping. In silicon those nodes float harmlessly and
leakage sets them. The .ac operating points at the full supply do not converge by Newton,
gmin or source stepping, for a cause not yet found, and are taken by ngspice's transient
operating point from rest at the full supply. optran's own source ramp is not used, because
with it IBIAS stayed at 0.165 V and the OTAs ran starved (doc/design_notes.rst). The split
filter bench checks the filter's DC gain, so a dead filter fails the run instead of giving
a figure.

## Use

Two commands do the whole set-up on a fresh machine with the kit under `$PDK_ROOT`:

    make calibrate    # typical calibration: prints the converged code and both cutoffs
    make test         # builds the gm/ID tables and the logic model, then runs the tests

`make calibrate` runs the filter bench at tt and ends with the lines `code`, `fc_2m2_hz` and
`fc_280k_hz`. `make headroom` prints the headroom table of doc/design.rst from the gm/ID
tables.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It runs the benches at every corner and holds each figure to its row. Only a run whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that all that failed is
on signoff/pending, which is not a sign-off.

    signoff run signoff/purcal.toml     # the whole circuit, kind models
    signoff run signoff/capbank.toml    # the drawn capacitor array, kind analog

CI (`.ci/run`) installs what it uses, builds everything from source, runs `make test`, draws
the capbank (`make layout`), then `signoff run` on each configuration in signoff/, prints
signoff/pending and, last, the core-minutes of signoff's runs.

The filter and im3 benches run the calibration transient on purcal less its filter, with the
capbanks' switch gates as the code's load, and then the filter at the code read back
(purcal/filter_split.py), which saves the idle filter's devices at every time point of the
clocked calibration. The start-up bench runs the whole circuit in one transient at every
corner, from a power-up with every OTA output at VDD through its calibration to CAL_DONE,
and its own row (startup_code_margin) holds the code that it reaches.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | leaf blocks, one SPICE subcircuit a file |
| design | the levels above them: integrator, biquad, filter, calibration, top |
| rtl | search logic and its d_cosim wrapper |
| benches | ngspice decks that the rows judge, and block benches |
| purcal | gm/ID tables and the measurements (Python) |
| tests | tests of the measurements and the logic, cases and planted faults |
| runs | recorded design runs with the commands that made them |
| doc | design, design review and design notes |

## Packages

Python needs numpy, pytest and gdstk (the capbank layout), which `make test` installs. The
layout script takes the kit's cap_cmim and sg13_lv_nmos geometry from its KLayout PCells
through `$PYTHON_EXE`'s klayout module.

![capbank layout](doc/capbank_layout.png)

The drawn capbank is 249.6 x 146.9 um (36,640 um2): 127 units of 84 fF in common-centroid
order on a 12 x 12 grid with a ring of dummies, the fixed plate as four pieces, and the
seven switches below the array (`make layout`, `make layout-png`).

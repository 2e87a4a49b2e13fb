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
  INP/INN --> [ biquad 1, Q 1.307 ] --> [ biquad 2, Q 0.541 ] --+--> OUTP/OUTN
                ^  capacitor code to 4 integrators (8 capbanks)  |
                |                                                |
  VREF --> afc_ea --> afc_mirror drive --> rarray branch (R0)    |
                        | charge and sense copies                |
                        v                                        |
              replica capbank, charged 8 clock periods,          |
              against the sense branch (SENSE, I x R)            |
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
configurations). The one below is from `.ci/run` on a clean clone of commit 41b6b9a, with an
empty HOME and no ../shared: 24.3 minutes on eight cores in all, six runs at a time, and
128.3 core-minutes of signoff's runs. signoff's
status column says "on the schematic" for every row of purcal, a configuration of kind
models, although its benches hold the extracted capbank. Every bench that holds a capbank simulates the extracted array, and the
other blocks are schematics. doc/design.rst explains the figures and runs/README.rst holds
the design runs behind them.

<!-- results: written by make results from signoff's spec/table.md, not by hand -->
**purcal**: SIGNOFF OPEN, from `build/signoff/purcal`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated cutoff error at the 2.2 MHz code | at least -4, at most 4 | 1.4625 | % | tt sample 10 | -1.1407 | 1.4625 | met on the schematic |
| Calibrated cutoff error at the 280 kHz code | at least -4, at most 4 | 1.4433 | % | tt sample 10 | -1.1454 | 1.4433 | met on the schematic |
| Whole circuit calibrates and sets both cutoffs, typical | at least -4, at most 4 | 0.35569 | % | tt | 0.25508 | 0.35569 | met on the schematic |
| Whole circuit calibrates and sets both cutoffs, every corner | at least -4, at most 4 | 1.3512 | % | ss_hot | -1.2282 | 1.3512 | met on the schematic |
| Attenuation at 8 MHz relative to the passband | at least 35 | 45.463 | dB | tt | 45.463 | 45.921 | met on the schematic |
| Input-referred noise, 20 kHz to 2.2 MHz, by .noise | at most 100 | 83.76 | uV | ss_hot | 64.096 | 83.76 | met on the schematic |
| IM3, tones at 700 and 800 kHz of 100 mV peak differential each | at most -60 | -82.074 | dBc | ff_hot | -103.94 | -82.074 | met on the schematic |
| Phase margin of each OTA in its integrator, 3 MHz code, capacitor code 0 and 127 | at least 60 | 68.339 | deg | ff_cold ccode=127 | 68.339 | 86.61 | met on the schematic |
| Phase margin of each OTA's common-mode loop | at least 45 | 63.935 | deg | ff_hot | 63.935 | 83.517 | met on the schematic |
| Phase margin of the calibration error-amplifier loop | at least 45 | 62.636 | deg | ff_cold | 62.636 | 77.269 | met on the schematic |
| Supply power from the transient, filter running, calibration done | at most 8 | 6.3137 | mW | tt | 6.3137 | 6.3137 | met on the schematic |
| Model cutoff against transistors, 2.2 MHz code, calibrated | at least -2, at most 2 |  | % |  |  |  | not measured |
| Self-checking RTL bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Outputs that are unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Setup slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Calibrated cutoff error at the 2.2 MHz code, tight | at least -2, at most 2 | 1.4625 | % | tt sample 10 | -1.1407 | 1.4625 | met on the schematic (stretch) |
| Calibrated cutoff error at the 280 kHz code, tight | at least -2, at most 2 | 1.4433 | % | tt sample 10 | -1.1454 | 1.4433 | met on the schematic (stretch) |
| IM3, tight | at most -66 | -82.074 | dBc | ff_hot | -103.94 | -82.074 | met on the schematic (stretch) |
| Cutoff error before calibration, nominal capacitor code, 2.2 MHz code | no limit | -3.0362 | % | tt sample 1 | -19.491 | 17.313 | measured on the schematic (stretch) |
| Output common-mode error after a power-up that starts with every OTA output at VDD, which the filter must leave | at most 20 | 12.113 | mV | ff_hot | 0.88218 | 12.113 | met on the schematic |
| Calibrated capacitor code's distance from code 0 or 127, every corner | at least 4 | 9 | codes | ss_hot | 9 | 48 | met on the schematic |
| Calibrated capacitor code's distance from code 0 or 127, with mismatch | at least 4 | 14 | codes | ss_cold sample 2 | 14 | 51 | met on the schematic |
| Code that the whole circuit calibrates to in one transient after its power-up, distance from code 0 or 127, every corner | at least 4 | 9 | codes | ss_hot | 9 | 48 | met on the schematic |

Every value of purcal by corner: least to greatest, and in parentheses the count where a row has several values (samples, codes or OTAs).

| Row | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| atten_8m | 45.46 | 45.79 | 45.52 | 45.73 | 45.92 |
| cm_pm | 75.68 to 76.99 (4) | 80.22 to 83.52 (4) | 63.94 to 66.92 (4) | 74.83 to 77.13 (4) | 81.55 to 82.43 (4) |
| code_margin | 42 | 15 | 48 | 9 | 17 |
| code_margin_samples | 40 to 43 (10) | 14 to 16 (10) | 48 to 51 (10) |  |  |
| ea_pm | 69.94 | 65.41 | 73.93 | 77.27 | 62.64 |
| fc_280k | -0.1096 to 1.443 (10) | -1.145 to 0.3277 (10) | -0.3116 to 1.197 (10) |  |  |
| fc_280k_tight | -0.1096 to 1.443 (10) | -1.145 to 0.3277 (10) | -0.3116 to 1.197 (10) |  |  |
| fc_2m2 | -0.2982 to 1.462 (10) | -1.141 to 0.3375 (10) | -0.7601 to 0.7832 (10) |  |  |
| fc_2m2_tight | -0.2982 to 1.462 (10) | -1.141 to 0.3375 (10) | -0.7601 to 0.7832 (10) |  |  |
| func_corners | 0.2551 to 0.3557 (2) | -0.3563 to -0.3025 (2) | -0.5752 to -0.1269 (2) | 0.8265 to 1.351 (2) | -1.228 to -1.12 (2) |
| func_tt | 0.2551 to 0.3557 (2) |  |  |  |  |
| im3 | -95.72 | -103 | -82.07 | -86.34 | -103.9 |
| im3_tight | -95.72 | -103 | -82.07 | -86.34 | -103.9 |
| noise | 70.87 | 65.2 | 77.36 | 83.76 | 64.1 |
| pm | 70.09 to 81.78 (8) | 70.28 to 82.4 (8) | 69.38 to 82.83 (8) | 73.19 to 86.61 (8) | 68.34 to 78.42 (8) |
| power | 6.314 |  |  |  |  |
| startup | 2.501 | 2.653 | 12.11 | 6.269 | 0.8822 |
| startup_code_margin | 42 | 15 | 48 | 9 | 17 |
| uncal_spread | -3.173 to -2.886 (10) | -19.49 to -19.24 (10) | 16.98 to 17.31 (10) |  |  |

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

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

The datasheet (doc/datasheet.rst) holds the electrical characteristics with minimum, typical
and maximum over the corners, the calibration's timing, the cutoff error budget and the main
curves. The table below is written by `make results` from signoff's spec/table.md and
spec/values.csv of the last whole sign-off (`.ci/run`, or `signoff run` on both
configurations). The one below is from `.ci/run` on a clean clone of commit 5806010, with an
empty HOME and no ../shared: 34.5 minutes on eight cores in all, six runs at a time, and
157.1 core-minutes of signoff's runs. signoff's
status column says "on the schematic" for every row of purcal, a configuration of kind
models, although its benches hold the extracted capbank. Every bench that holds a capbank simulates the extracted array, and the
other blocks are schematics. doc/design.rst explains the figures and runs/README.rst holds
the design runs behind them.

<!-- results: written by make results from signoff's spec/table.md, not by hand -->
**purcal**: SIGNOFF PASS, from `build/signoff/purcal`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated cutoff error at the 2.2 MHz code | at least -4, at most 4 | 1.2736 | % | tt sample 6 | -1.0414 | 1.2736 | met on the schematic |
| Calibrated cutoff error at the 280 kHz code | at least -4, at most 4 | 1.1793 | % | tt sample 6 | -1.1262 | 1.1793 | met on the schematic |
| Whole circuit calibrates and sets both cutoffs, typical | at least -4, at most 4 | 0.65942 | % | tt | 0.57301 | 0.65942 | met on the schematic |
| Whole circuit calibrates and sets both cutoffs, every corner | at least -4, at most 4 | 0.94745 | % | ss_hot | -0.88024 | 0.94745 | met on the schematic |
| Attenuation at 8 MHz relative to the passband | at least 35 | 45.363 | dB | tt | 45.363 | 45.855 | met on the schematic |
| Input-referred noise, 20 kHz to 2.2 MHz, by .noise | at most 100 | 83.775 | uV | ss_hot | 64.085 | 83.775 | met on the schematic |
| IM3, tones at 700 and 800 kHz of 100 mV peak differential each | at most -60 | -82.086 | dBc | ff_hot | -104.05 | -82.086 | met on the schematic |
| Phase margin of each OTA in its integrator, 3 MHz code, capacitor code 0 and 127 | at least 60 | 68.353 | deg | ff_cold ccode=127 | 68.353 | 86.667 | met on the schematic |
| Phase margin of each OTA's common-mode loop | at least 45 | 63.929 | deg | ff_hot | 63.929 | 83.533 | met on the schematic |
| Phase margin of the calibration error-amplifier loop | at least 45 | 62.637 | deg | ff_cold | 62.637 | 77.271 | met on the schematic |
| Supply power from the transient, filter running, calibration done | at most 8 | 6.3137 | mW | tt | 6.3137 | 6.3137 | met on the schematic |
| Model cutoff against transistors, 2.2 MHz code, calibrated | at least -2, at most 2 | 0.3499 | % | tt | 0.3499 | 0.3499 | met on the schematic |
| Self-checking RTL bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 | 14.23 | ns | tt | 14.23 | 14.23 | met |
| Hold slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 | 0.19 | ns | tt | 0.19 | 0.19 | met |
| Routing violations of the logic after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Calibrated cutoff error at the 2.2 MHz code, tight | at least -2, at most 2 | 1.2736 | % | tt sample 6 | -1.0414 | 1.2736 | met on the schematic (stretch) |
| Calibrated cutoff error at the 280 kHz code, tight | at least -2, at most 2 | 1.1793 | % | tt sample 6 | -1.1262 | 1.1793 | met on the schematic (stretch) |
| IM3, tight | at most -66 | -82.086 | dBc | ff_hot | -104.05 | -82.086 | met on the schematic (stretch) |
| Cutoff error before calibration, nominal capacitor code, 2.2 MHz code | no limit | -2.6739 | % | tt sample 1 | -19.274 | 17.68 | measured on the schematic (stretch) |
| Output common-mode error after a power-up that starts with every OTA output at VDD, which the filter must leave | at most 20 | 12.113 | mV | ff_hot | 0.88218 | 12.113 | met on the schematic |
| Calibrated capacitor code's distance from code 0 or 127, every corner | at least 4 | 10 | codes | ss_hot | 10 | 48 | met on the schematic |
| Calibrated capacitor code's distance from code 0 or 127, with mismatch | at least 4 | 14 | codes | ss_cold sample 6 | 14 | 49 | met on the schematic |
| Code that the whole circuit calibrates to in one transient after its power-up, distance from code 0 or 127, every corner | at least 4 | 10 | codes | ss_hot | 10 | 48 | met on the schematic |
| Model's calibrated cutoff error at the 2.2 MHz code, parameters from the block runs, typical | at least -4, at most 4 | 0.92491 | % | tt | 0.92491 | 0.92491 | met on the schematic |

Every value of purcal by corner: least to greatest, and in parentheses the count where a row has several values (samples, codes or OTAs).

| Row | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| atten_8m | 45.36 | 45.67 | 45.44 | 45.85 | 45.8 |
| cm_pm | 75.68 to 76.99 (4) | 80.23 to 83.53 (4) | 63.93 to 66.91 (4) | 74.83 to 77.14 (4) | 81.55 to 82.43 (4) |
| code_margin | 42 | 15 | 48 | 10 | 17 |
| code_margin_samples | 41 to 43 (10) | 14 to 16 (10) | 47 to 49 (10) |  |  |
| ea_pm | 69.94 | 65.41 | 73.93 | 77.27 | 62.64 |
| fc_280k | -0.1155 to 1.179 (10) | -1.126 to 0.5574 (10) | -0.5351 to 0.5553 (10) |  |  |
| fc_280k_tight | -0.1155 to 1.179 (10) | -1.126 to 0.5574 (10) | -0.5351 to 0.5553 (10) |  |  |
| fc_2m2 | -0.159 to 1.274 (10) | -1.041 to 0.7312 (10) | -1.016 to 0.1665 (10) |  |  |
| fc_2m2_tight | -0.159 to 1.274 (10) | -1.041 to 0.7312 (10) | -1.016 to 0.1665 (10) |  |  |
| flow_drc | 0 |  |  |  |  |
| flow_hold | 0.19 |  |  |  |  |
| flow_setup | 14.23 |  |  |  |  |
| func_corners | 0.573 to 0.6594 (2) | 0.02884 to 0.06715 (2) | -0.324 to 0.1406 (2) | 0.4797 to 0.9474 (2) | -0.8802 to -0.756 (2) |
| func_tt | 0.573 to 0.6594 (2) |  |  |  |  |
| im3 | -95.44 | -101.6 | -82.09 | -86.35 | -104 |
| im3_tight | -95.44 | -101.6 | -82.09 | -86.35 | -104 |
| logic_bench | 0 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| model_cal | 0.9249 |  |  |  |  |
| model_fc | 0.3499 |  |  |  |  |
| noise | 70.86 | 65.19 | 77.35 | 83.78 | 64.08 |
| pm | 70.1 to 81.84 (8) | 70.29 to 82.47 (8) | 69.4 to 82.89 (8) | 73.21 to 86.67 (8) | 68.35 to 78.47 (8) |
| power | 6.314 |  |  |  |  |
| startup | 2.501 | 2.653 | 12.11 | 6.269 | 0.8822 |
| startup_code_margin | 42 | 15 | 48 | 10 | 17 |
| uncal_spread | -2.825 to -2.575 (10) | -19.27 to -19.04 (10) | 17.4 to 17.68 (10) |  |  |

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
leakage sets them.

The .ac operating points at the full supply failed Newton and gmin stepping for two causes
(runs/oppoint, tt). An off capbank unit's switch-side node is held only by its switch's
leakage, a few pS, and gmin stepping stalls near 2 pS. With the clock stopped the comparator's
SR latch has both inputs low, and gmin stepping ends at its balance point, with CMP at 0.61 V.
Both are harmless in the circuit: leakage holds the unit nodes at the virtual ground, and the
latch always holds one state. The filter deck (benches/filter_ac.sp) therefore holds CMP low,
as the transient from rest leaves it, and sets vntol to 1 mV, and its first operating point
then converges by gmin stepping. After a code change gmin stepping can stall again (tt, code 43
to 48), and ngspice's transient fallback from the stalled point stopped on a time step too
small, so the operating points at code 48 and at the 280 kHz code are taken by the transient
from rest alone. The filter deck now takes 23 to 34 s a run, against 32 to 56 s with every
operating point from rest, and no cutoff moved by more than 0.003 %. The split filter bench checks the filter's DC gain, so
a dead filter fails the run instead of giving a figure.

## Use

Two commands do the whole set-up on a fresh machine with the kit under `$PDK_ROOT`:

    make calibrate    # typical calibration: prints the converged code and both cutoffs
    make test         # builds the gm/ID tables and the logic model, then runs the tests

`make calibrate` runs the filter bench at tt and ends with the lines `code`, `fc_2m2_hz` and
`fc_280k_hz`. `make headroom` prints the headroom table of doc/design.rst from the gm/ID
tables. Other targets:

| Target | Does |
|---|---|
| `make logic-bench` | the self-checking logic bench and reset test in Icarus |
| `make flow` | the search logic through the stock OpenROAD flow, into build/flow |
| `make sweep` | the model bench at five corners, then the model over 64 FSEL codes and the RC spread; writes doc/model_sweep.rst and doc/curve_sweep.png |
| `make curves` | the datasheet's response, calibration, noise and IM3 plots from a whole sign-off's folders |
| `make datasheet` | the datasheet's electrical characteristics (doc/characteristics.rst) from a whole sign-off |
| `make results` | the results table below |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It runs the benches at every corner and holds each figure to its row. Only a run whose last
line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that all that failed is
on signoff/pending, which is not a sign-off.

    signoff run signoff/purcal.toml     # the whole circuit, kind models
    signoff run signoff/capbank.toml    # the drawn capacitor array, kind analog

CI (`.ci/run`) installs what it uses, builds everything from source, runs `make test`, draws
the capbank (`make layout`), then `signoff run` on each configuration in signoff/ with
`make calibrate` beside it on a core of its own. It prints the last lines of `make calibrate`,
signoff/pending, the core-minutes of signoff's runs and, last, its own wall time. A failed
`make calibrate` fails CI.

The sign-off of purcal also runs the model bench at tt (the model's parameters from block
decks at the corner, the model in Icarus, and the transistors' calibration beside it), the
logic bench and reset test, and the stock flow of the search logic. Its planted faults are
patches in tests/faults/, each applied to a copy: half-size Miller capacitors in the OTA, a
charge copy drawn 10 % wide in the mirror (caught by func_tt and by the model's own
calibrated cutoff, row model_cal), and a search that clears the bit below the one under test.

The filter and im3 benches run the calibration transient on purcal less its filter, with the
capbanks' switch gates as the code's load, and then the filter at the code read back, which
saves the idle filter's devices at every time point of the clocked calibration. Their decks
are plain ngspice files (benches/filter_calibration.sp, filter_ac.sp and filter_im3.sp, with
filter_supply.sp and filter_circuit.sp), and purcal/filter_split.py writes only each run's
top deck (header, netlist, code load, cutoff code and held code), runs ngspice and reads the
figures. The start-up bench runs the whole circuit in one transient at every
corner, from a power-up with every OTA output at VDD through its calibration to CAL_DONE,
and its own row (startup_code_margin) holds the code that it reaches.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | leaf blocks, one SPICE subcircuit a file |
| design | the levels above them: integrator, biquad, filter, calibration, top |
| rtl | search logic and its d_cosim wrapper |
| model | real-number SystemVerilog model of the calibration loop and the filter's cutoff |
| flow | the search logic's stock OpenROAD flow: configuration, constraints and its script |
| benches | ngspice decks that the rows judge, block benches, and the logic benches in SystemVerilog |
| purcal | gm/ID tables and the measurements (Python) |
| tests | tests of the measurements and the logic, cases and planted faults |
| runs | recorded design runs with the commands that made them |
| doc | datasheet, design, design review and design notes |

## Packages

Python needs numpy, pytest and gdstk (the capbank layout), which `make test` installs, and
matplotlib for the plots, which `make curves` and `make sweep` install. The layout script
takes the kit's cap_cmim and sg13_lv_nmos geometry from its KLayout PCells through
`$PYTHON_EXE`'s klayout module. The model and the logic bench run in Icarus Verilog
(iverilog, vvp), the d_cosim model of the logic is built by Verilator, and the flow uses the
OpenROAD flow scripts under `$FLOW_HOME` with their Yosys and OpenROAD.

![capbank layout](doc/capbank_layout.png)

The drawn capbank is 249.6 x 146.9 um (36,640 um2): 127 units of 84 fF in common-centroid
order on a 12 x 12 grid with a ring of dummies, the fixed plate as four pieces, and the
seven switches below the array (`make layout`, `make layout-png`).

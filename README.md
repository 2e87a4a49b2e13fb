# purcal

purcal is a 4th-order active-RC Butterworth low-pass filter for a receiver's baseband, on
IHP SG13G2. Its cutoff is set from 280 kHz to 3 MHz by a 6-bit resistor code, and an on-chip
loop calibrates the RC product against a bench clock, so that after a calibration the cutoff
is within 4 % of the programmed value at the temperature and supply where the calibration ran,
anywhere from -40 to 105 C and 1.08 to 1.32 V. Everything is transistors on the kit's devices
(sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and sg13g2 standard cells, and the search logic
is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator. The capacitor array
(capbank) is drawn, clean in DRC and LVS, and every bench simulates its extracted netlist for
the replica and all eight filter arrays.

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
| LOWP | input | low-power mode, honoured while FSEL <= 16 (978 kHz) and ignored above |
| CCODE6..CCODE0 | output | capacitor code found by the calibration |
| CAL_DONE | output | high once the search has ended |
| CAL_SAT | output | high when the code ended at 0 or 127 |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

The datasheet (doc/datasheet.rst) holds the electrical characteristics with minimum, typical
and maximum over the corners, the calibration's timing, the cutoff error budget and the main
curves. The table below is written by `make results` from signoff's spec/table.md and
spec/values.csv of the last whole sign-off (`.ci/run`, or `signoff run` on both
configurations). The one below is from `.ci/run` on a clean clone of commit 0fc1c06, with an
empty HOME and no ../shared: 27 min 10 s on eight cores in all, seven runs at a time, and
170.9 core-minutes of signoff's runs. signoff's status column says "on the schematic" for
every row of purcal, a configuration of kind models, although its benches hold the extracted
capbank. Every bench that holds a capbank simulates the extracted array, and the other blocks
are schematics. doc/design.rst explains the figures and runs/README.rst holds
the design runs behind them.

<!-- results: written by make results from signoff's spec/table.md, not by hand -->
**purcal**: SIGNOFF PASS, from `/tmp/clean/build/signoff/purcal`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated cutoff error at the 2.2 MHz code | at least -4, at most 4 | -1.0179 | % | ss_hot sample 10 | -1.0179 | 0.44016 | met on the schematic |
| Calibrated cutoff error at the 280 kHz code | at least -4, at most 4 | -1.3728 | % | ss_hot sample 10 | -1.3728 | 1.0459 | met on the schematic |
| Whole circuit calibrates and sets both cutoffs, typical | at least -4, at most 4 | 0.50087 | % | tt | 0.45486 | 0.50087 | met on the schematic |
| Whole circuit calibrates and sets both cutoffs, every corner | at least -4, at most 4 | -1.2554 | % | ss_hot | -1.2554 | 0.97375 | met on the schematic |
| Attenuation at 8 MHz relative to the passband | at least 35 | 45.148 | dB | ss_cold | 45.148 | 46.483 | met on the schematic |
| Input-referred noise, 20 kHz to 2.2 MHz, by .noise | at most 100 | 84.26 | uV | ss_hot | 60.877 | 84.26 | met on the schematic |
| IM3, tones at 700 and 800 kHz of 100 mV peak differential each | at most -60 | -81.692 | dBc | ff_hot | -104.22 | -81.692 | met on the schematic |
| Phase margin of each OTA in its integrator, 3 MHz code, capacitor code 0 and 127 | at least 60 | 66.978 | deg | ss_cold ccode=127 | 66.978 | 86.807 | met on the schematic |
| Phase margin of each OTA's common-mode loop | at least 45 | 63.743 | deg | ff_hot | 63.743 | 82.393 | met on the schematic |
| Phase margin of the calibration error-amplifier loop | at least 45 | 62.636 | deg | ff_cold | 62.636 | 77.088 | met on the schematic |
| Supply power from the transient, filter running, calibration done | at most 8 | 6.3136 | mW | tt | 6.3136 | 6.3136 | met on the schematic |
| Model cutoff against transistors, 2.2 MHz code, calibrated | at least -2, at most 2 | 0.32171 | % | tt | 0.32171 | 0.32171 | met on the schematic |
| Self-checking RTL bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 | 14.24 | ns | tt | 14.24 | 14.24 | met |
| Hold slack of the routed logic, slow and fast Liberty corners, 5% derate | at least 0 | 0.2 | ns | tt | 0.2 | 0.2 | met |
| Routing violations of the logic after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Calibrated cutoff error at the 2.2 MHz code, tight | at least -2, at most 2 | -1.0179 | % | ss_hot sample 10 | -1.0179 | 0.44016 | met on the schematic (stretch) |
| Calibrated cutoff error at the 280 kHz code, tight | at least -2, at most 2 | -1.3728 | % | ss_hot sample 10 | -1.3728 | 1.0459 | met on the schematic (stretch) |
| IM3, tight | at most -66 | -81.692 | dBc | ff_hot | -104.22 | -81.692 | met on the schematic (stretch) |
| Cutoff error before calibration, nominal capacitor code, 2.2 MHz code | no limit | -2.3124 | % | tt sample 1 | -21.242 | 20.665 | measured on the schematic (stretch) |
| Output common-mode error after a power-up that starts with every OTA output at VDD, which the filter must leave | at most 20 | 12.123 | mV | ff_hot | 0.035983 | 12.123 | met on the schematic |
| Calibrated capacitor code's distance from code 0 or 127, every corner | at least 4 | 13 | codes | ss_hot | 13 | 48 | met on the schematic |
| Calibrated capacitor code's distance from code 0 or 127, with mismatch | at least 4 | 12 | codes | ss_hot sample 1 | 12 | 48 | met on the schematic |
| Code that the whole circuit calibrates to in one transient after its power-up, distance from code 0 or 127, every corner | at least 4 | 13 | codes | ss_hot | 13 | 48 | met on the schematic |
| Model's calibrated cutoff error at the 2.2 MHz code, parameters from the block runs, typical | at least -4, at most 4 | 0.77804 | % | tt | 0.77804 | 0.77804 | met on the schematic |
| Calibrated cutoff error in low-power mode at the 280 kHz and 978 kHz codes (FSEL 0 and 16) | at least -4, at most 4 | 0.98145 | % | ss_cold sample 1 | -0.8943 | 0.98145 | met on the schematic |
| Calibrated cutoff error in low-power mode at FSEL 0 and 16, tight | at least -2, at most 2 | 0.98145 | % | ss_cold sample 1 | -0.8943 | 0.98145 | met on the schematic (stretch) |
| Input-referred noise in low-power mode, 20 kHz to f(n), FSEL 0 and 16, by .noise | at most 100 | 87.341 | uV | ss_hot | 52.211 | 87.341 | met on the schematic |
| Supply power in low-power mode at FSEL 0, calibration done | at most 2 | 1.6631 | mW | tt | 1.6631 | 1.6631 | met on the schematic |
| IM3 in low-power mode, FSEL 16, tones at 300 and 400 kHz of 100 mV peak differential each | at most -60 | -73.541 | dBc | ss_hot | -84.55 | -73.541 | met on the schematic |
| IM3 in low-power mode, tight | at most -66 | -73.541 | dBc | ss_hot | -84.55 | -73.541 | met on the schematic (stretch) |
| Phase margin of each OTA in its integrator, 3 MHz code, capacitor code 0 and 127, at tt | at least 60 | 69.942 | deg | tt ccode=127 | 69.942 | 81.851 | met on the schematic |
| Phase margin of each OTA in its integrator, low-power mode, 978 kHz code, capacitor code 0 and 127 | at least 60 | 64.116 | deg | ss_cold ccode=127 lowp=1 | 64.116 | 91.563 | met on the schematic |
| Phase margin of each OTA's common-mode loop, low-power mode, 978 kHz code | at least 45 | 64.903 | deg | ss_cold | 64.903 | 78.092 | met on the schematic |
| Output common-mode error after a low-power start-up at the 280 kHz code from every OTA output at VDD | at most 20 | 2.4875 | mV | ff_hot | 0.27584 | 2.4875 | met on the schematic |
| Change of the output common mode and differential offset from 5 us after each LOWP edge to the end of its state, 978 kHz code | at most 20 | 0.0012833 | mV | ss_cold | 2.0001e-07 | 0.0012833 | met on the schematic |
| Model cutoff against transistors, FSEL 16 in low-power mode, calibrated | at least -2, at most 2 | -0.11148 | % | tt | -0.11148 | -0.11148 | met on the schematic |

Every value of purcal by corner: least to greatest, and in parentheses the count where a row has several values (samples, codes or OTAs).

| Row | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| atten_8m | 45.48 | 45.15 | 45.42 | 46.48 | 45.72 |
| cm_pm | 75.55 to 76.86 (4) | 71.96 to 75.35 (4) | 63.74 to 66.56 (4) | 74.53 to 76.91 (4) | 81.52 to 82.39 (4) |
| code_margin | 43 | 45 | 48 | 13 | 17 |
| code_margin_samples | 43 to 44 (10) | 44 to 45 (10) | 47 to 48 (10) | 12 to 13 (10) | 17 |
| ea_pm | 69.93 | 68.12 | 73.93 | 77.09 | 62.64 |
| fc_280k | -0.06319 to 0.5693 (10) | 0.3945 to 1.046 (10) | -0.2023 to 0.521 (10) | -1.373 to -0.416 (10) | -0.4219 to -0.2563 (10) |
| fc_280k_tight | -0.06319 to 0.5693 (10) | 0.3945 to 1.046 (10) | -0.2023 to 0.521 (10) | -1.373 to -0.416 (10) | -0.4219 to -0.2563 (10) |
| fc_2m2 | -0.08486 to 0.4402 (10) | -0.5757 to 0.3119 (10) | -0.664 to 0.0002475 (10) | -1.018 to 0.02149 (10) | -0.7327 to -0.3552 (10) |
| fc_2m2_tight | -0.08486 to 0.4402 (10) | -0.5757 to 0.3119 (10) | -0.664 to 0.0002475 (10) | -1.018 to 0.02149 (10) | -0.7327 to -0.3552 (10) |
| flow_drc | 0 |  |  |  |  |
| flow_hold | 0.2 |  |  |  |  |
| flow_setup | 14.24 |  |  |  |  |
| func_corners | 0.4549 to 0.5009 (2) | 0.3142 to 0.9737 (2) | 0.0119 to 0.4395 (2) | -1.255 to -0.6911 (2) | -0.4095 to -0.3307 (2) |
| func_tt | 0.4549 to 0.5009 (2) |  |  |  |  |
| im3 | -96.61 | -100.1 | -81.69 | -86.61 | -104.2 |
| im3_tight | -96.61 | -100.1 | -81.69 | -86.61 | -104.2 |
| logic_bench | 0 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| lp_cm_pm | 73.23 to 74.55 (4) | 64.9 to 66.68 (4) | 67.4 to 69.52 (4) | 74.46 to 75.81 (4) | 77.15 to 78.09 (4) |
| lp_fc | 0.006583 to 0.8206 (20) | 0.2386 to 0.9814 (20) | -0.2659 to 0.4598 (20) | -0.8943 to 0.8224 (20) | -0.7307 to -0.3261 (20) |
| lp_fc_tight | 0.006583 to 0.8206 (20) | 0.2386 to 0.9814 (20) | -0.2659 to 0.4598 (20) | -0.8943 to 0.8224 (20) | -0.7307 to -0.3261 (20) |
| lp_im3 | -80.24 | -84.55 | -76.95 | -73.54 | -79.87 |
| lp_im3_tight | -80.24 | -84.55 | -76.95 | -73.54 | -79.87 |
| lp_noise | 61.72 to 72.99 (2) | 52.21 to 61.81 (2) | 66.71 to 80.63 (2) | 73.38 to 87.34 (2) | 55.43 to 63.95 (2) |
| lp_pm | 78.65 to 86.09 (8) | 64.12 to 72.3 (8) | 80.19 to 88.64 (8) | 84.81 to 91.56 (8) | 75.13 to 82.17 (8) |
| lp_power | 1.663 |  |  |  |  |
| lp_startup | 0.8914 | 0.3851 | 2.488 | 1.616 | 0.2758 |
| lp_switch | 2.113e-07 to 6.272e-07 (2) | 9.532e-07 to 0.001283 (2) | 1.405e-06 to 1.892e-06 (2) | 5.096e-07 to 1.545e-06 (2) | 2e-07 to 1.479e-06 (2) |
| model_cal | 0.778 |  |  |  |  |
| model_fc | 0.3217 |  |  |  |  |
| model_lp_fc | -0.1115 |  |  |  |  |
| noise | 71.19 | 60.88 | 77.73 | 84.26 | 64.43 |
| pm | 69.94 to 81.85 (8) | 66.98 to 80.16 (8) | 69.5 to 83.23 (8) | 73.3 to 86.81 (8) | 67.88 to 78.36 (8) |
| pm_tt | 69.94 to 81.85 (8) |  |  |  |  |
| power | 6.314 |  |  |  |  |
| startup | 2.5 | 0.03598 | 12.12 | 6.27 | 0.8868 |
| startup_code_margin | 43 | 45 | 48 | 13 | 17 |
| uncal_spread | -2.563 to -2.186 (10) | 20.04 to 20.67 (10) | 17.74 to 18.12 (10) | -21.24 to -20.91 (10) | -18.42 to -18.12 (10) |

**capbank**: SIGNOFF PASS, from `/tmp/clean/build/signoff/capbank`.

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
| dnl_corners | 0.2922 to 0.3188 (10) | 0.3204 to 0.3468 (10) | 0.3206 to 0.3469 (10) | 0.2683 to 0.295 (10) |  |  |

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
| `make sweep` | the model bench at five corners, then the model over 64 FSEL codes in full power, FSEL 0 to 16 in low power, and the RC spread; writes doc/model_sweep.rst and doc/curve_sweep.png |
| `make curves` | the datasheet's response, calibration, noise and IM3 plots from a whole sign-off's folders, and the low-power plots: both modes' response at FSEL 16, the filter's supply power over the cutoff codes and the mode bench's waveforms (`make -j3 curves` runs its three design-time decks at once) |
| `make datasheet` | the datasheet's electrical characteristics from a whole sign-off, full power in doc/characteristics.rst and low power in doc/characteristics_lp.rst |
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

The drc check of capbank runs the kit's KLayout deck, whose M1.e (0.22 um beside a Metal1
line wider than 0.3 um, over a parallel run of more than 1.0 um) does not fire between two
lines that are both wide: two 1.6 um lines 0.19 um apart pass it. tests/test_layout.py holds
the Metal1 rectangles that layout/capbank.py draws to M1.e, the shield strips among them
(1.59 um wide, 0.225 um apart). The Metal1 inside the kit's PCells is not held to it there.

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

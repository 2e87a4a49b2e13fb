# purcal

purcal is a 4th-order active-RC Butterworth low-pass filter for a receiver's baseband, on
IHP SG13G2. Its cutoff is set from 280 kHz to 3 MHz by a 6-bit resistor code, and an on-chip
loop calibrates the RC product against a bench clock, so the cutoff stays within 4 % of the
programmed value from -40 to 105 C and 1.08 to 1.32 V. Everything is transistors on the kit's
devices (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and sg13g2 standard cells, and the
search logic is SystemVerilog, co-simulated in ngspice through d_cosim and Verilator.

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

## Results

Every figure is on the schematic (no block is drawn yet) and comes from the bench and corner
named beside it, run with `signoff sim signoff/purcal.toml BENCH --corner C`. The rows are
those of the specification, locked in signoff/purcal.limits.toml. signoff/pending lists what
is not met or not built, with its reason.

| Row | Limit | ss_cold | tt | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| fc_2m2 | within +-4 % | -1.35 % | -0.27 % | +1.47 % | met on the schematic; 10 samples a corner: -2.16 to -0.39, -1.34 to +0.54, +0.47 to +2.52 % | filter, schematic |
| fc_280k | within +-4 % | -1.60 % | -0.28 % | +1.66 % | met on the schematic; 10 samples a corner: -2.17 to -0.69, -1.23 to +0.51, +0.89 to +2.60 % | filter, schematic |
| func_tt | within +-4 % | | -0.28 % | | met | filter, schematic |
| func_corners | within +-4 % | -1.60 % | -0.28 % | +1.66 % | met | filter, schematic |
| atten_8m | at least 35 dB | 46.2 dB | 45.7 dB | 45.0 dB | met | filter, schematic |
| noise | at most 100 uVrms | 80.1 uV | 87.1 uV | 94.9 uV | met | filter (.noise), schematic |
| im3 | at most -60 dBc | -102.5 dBc | -97.5 dBc | -83.2 dBc | met | im3, schematic |
| pm | at least 60 deg | 71.9 deg | 70.8 deg | 68.4 deg | met | loop, codes 0 and 127, schematic |
| cm_pm | at least 45 deg | 79.7 deg | 75.7 deg | 64.2 deg | met | cmloop, schematic |
| ea_pm | at least 45 deg | 62.1 deg | 66.5 deg | 71.0 deg | met | ealoop, schematic |
| power | at most 8 mW at tt | | 6.19 mW | | met | filter, schematic |
| startup (own row) | at most 20 mV | 2.0 mV | 2.8 mV | 10.7 mV | met | startup, schematic |
| uncal_spread (reported) | | -18.3 % | -1.53 % | +19.4 % | reported | filter, code 48, schematic |
| dnl (capbank) | at most 0.5 LSB | | | 0.017 LSB | pending: not drawn, schematic only | capdnl, schematic |
| model_fc | within +-2 % | | | | pending: model not built | |
| logic_bench, logic_reset | 0 | | | | pending: bench not built | |
| flow_setup, flow_hold, flow_drc | 0 ns, 0 | | | | pending: flow not run | |

The cutoff rows are met on the schematic capbank only. The specification holds them with the
extracted array, which is not drawn yet, so they stand in signoff/pending under
fc-extracted-array. The corner columns are the runs without mismatch, and the sample ranges
(ss_cold, tt, ff_hot) come from `signoff run` in CI, with signoff's fixed seeds. The stretch
rows are printed by `signoff run` and gate nothing. The cutoff within 2 % misses in 2 of 30
samples at 2.2 MHz (worst +2.52 % at ff_hot) and in 9 of 30 at 280 kHz (worst +2.60 % at
ff_hot), and IM3 at most -66 dBc is met at every corner.

signoff notes that the filter, im3 and start-up benches reach their time-zero operating point
only through ngspice's transient fallback. Those benches start with the supply at 0 V and ramp
it, and the note has not been looked into further.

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
    signoff run signoff/capbank.toml    # the capacitor array, kind analog, not drawn yet

CI (`.ci/run`) installs what it uses, builds everything from source, runs `make test`, then
`signoff run` on each configuration in signoff/, and prints signoff/pending.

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

The specification names gdstk for the capbank layout, which is not drawn yet, so no layout
package is used. Python needs numpy and pytest, which `make test` installs.

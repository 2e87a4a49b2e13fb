.. Written by purcal/datasheet.py (make datasheet) from signoff run in .ci/run on a clean clone of e49a6ee; not edited by hand.

Figures from signoff run in .ci/run on a clean clone of e49a6ee.

.. list-table::
   :header-rows: 1

   * - Row
     - About
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Status
     - Source
   * - fc_2m2
     - Calibrated cutoff error at the 2.2 MHz code
     - -0.9724
     - 0.3349 (mean of 10)
     - 0.9684
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - fc_280k
     - Calibrated cutoff error at the 280 kHz code
     - -1.486
     - 0.4581 (mean of 10)
     - 1.316
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - func_tt
     - Whole circuit calibrates and sets both cutoffs, typical
     - 0.3778
     - 0.3778 to 0.4844
     - 0.4844
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt
   * - func_corners
     - Whole circuit calibrates and sets both cutoffs, every corner
     - -1.275
     - 0.3778 to 0.4844
     - 0.9891
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - atten_8m
     - Attenuation at 8 MHz relative to the passband
     - 45.09
     - 45.42
     - 46.4
     - >= 35
     - dB
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - noise
     - Input-referred noise, 20 kHz to 2.2 MHz, by .noise
     - 60.63
     - 70.86
     - 83.86
     - <= 100
     - uV
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - im3
     - IM3, tones at 700 and 800 kHz of 100 mV peak differential each
     - -104.4
     - -96.77
     - -81.85
     - <= -60
     - dBc
     - met on the schematic
     - schematic blocks, extracted capbank; bench im3, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - pm
     - Phase margin of each OTA in its integrator, 3 MHz code, capacitor code 0 and 127
     - 67.16
     - 70.12 to 81.9
     - 86.73
     - >= 60
     - deg
     - met on the schematic
     - schematic blocks, extracted capbank; bench loop, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - cm_pm
     - Phase margin of each OTA's common-mode loop
     - 63.92
     - 75.68 to 76.99
     - 82.43
     - >= 45
     - deg
     - met on the schematic
     - schematic blocks, extracted capbank; bench cmloop, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - ea_pm
     - Phase margin of the calibration error-amplifier loop
     - 62.64
     - 69.93
     - 77.09
     - >= 45
     - deg
     - met on the schematic
     - schematic blocks, extracted capbank; bench ealoop, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - power
     - Supply power from the transient, filter running, calibration done
     - 6.314
     - 6.314
     - 6.314
     - <= 8
     - mW
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt
   * - model_fc
     - Model cutoff against transistors, 2.2 MHz code, calibrated
     - 0.2148
     - 0.2148
     - 0.2148
     - >= -2, <= 2
     - %
     - met on the schematic
     - model, parameters from the model bench's block runs; bench model, tt
   * - logic_bench
     - Self-checking RTL bench around the model, failed checks
     - 0
     - 0
     - 0
     - <= 0
     -
     - met
     - RTL in Icarus; bench logic, no process corner
   * - logic_reset
     - Outputs that are unknown after reset, Icarus
     - 0
     - 0
     - 0
     - <= 0
     -
     - met
     - RTL in Icarus; bench logic, no process corner
   * - flow_setup
     - Setup slack of the routed logic, slow and fast Liberty corners, 5% derate
     - 14.23
     - 14.23
     - 14.23
     - >= 0
     - ns
     - met
     - routed logic, OpenROAD; bench flow, no process corner
   * - flow_hold
     - Hold slack of the routed logic, slow and fast Liberty corners, 5% derate
     - 0.19
     - 0.19
     - 0.19
     - >= 0
     - ns
     - met
     - routed logic, OpenROAD; bench flow, no process corner
   * - flow_drc
     - Routing violations of the logic after detailed routing
     - 0
     - 0
     - 0
     - <= 0
     -
     - met
     - routed logic, OpenROAD; bench flow, no process corner
   * - fc_2m2_tight
     - Calibrated cutoff error at the 2.2 MHz code, tight
     - -0.9724
     - 0.3349 (mean of 10)
     - 0.9684
     - >= -2, <= 2
     - %
     - met on the schematic (stretch)
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - fc_280k_tight
     - Calibrated cutoff error at the 280 kHz code, tight
     - -1.486
     - 0.4581 (mean of 10)
     - 1.316
     - >= -2, <= 2
     - %
     - met on the schematic (stretch)
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - im3_tight
     - IM3, tight
     - -104.4
     - -96.77
     - -81.85
     - <= -66
     - dBc
     - met on the schematic (stretch)
     - schematic blocks, extracted capbank; bench im3, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - uncal_spread
     - Cutoff error before calibration, nominal capacitor code, 2.2 MHz code
     - -21.14
     - -2.387 (mean of 10)
     - 20.43
     - none
     - %
     - measured on the schematic (stretch)
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - startup
     - Output common-mode error after a power-up that starts with every OTA output at VDD, which the filter must leave
     - 0.03742
     - 2.501
     - 12.11
     - <= 20
     - mV
     - met on the schematic
     - schematic blocks, extracted capbank; bench startup, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - code_margin
     - Calibrated capacitor code's distance from code 0 or 127, every corner
     - 13
     - 43
     - 48
     - >= 4
     - codes
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - code_margin_samples
     - Calibrated capacitor code's distance from code 0 or 127, with mismatch
     - 12
     - 42.9 (mean of 10)
     - 48
     - >= 4
     - codes
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - startup_code_margin
     - Code that the whole circuit calibrates to in one transient after its power-up, distance from code 0 or 127, every corner
     - 13
     - 43
     - 48
     - >= 4
     - codes
     - met on the schematic
     - schematic blocks, extracted capbank; bench startup, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - model_cal
     - Model's calibrated cutoff error at the 2.2 MHz code, parameters from the block runs, typical
     - 0.5934
     - 0.5934
     - 0.5934
     - >= -4, <= 4
     - %
     - met on the schematic
     - model, parameters from the model bench's block runs; bench model, tt
   * - dnl
     - Largest code step error over all 128 codes
     - 0.2922
     - 0.3041 (mean of 10)
     - 0.3188
     - <= 0.5
     - LSB
     - met
     - extracted capbank; bench capdnl, tt, 10 mismatch samples
   * - area
     - Drawn area of the array
     - 3.664e+04
     -
     - 3.664e+04
     - none
     - um2
     - measured (stretch)
     - drawn capbank; bench capbank, the layout
   * - dnl_corners
     - Largest code step error over all 128 codes, every corner, with the units' mismatch
     - 0.2683
     - 0.3041 (mean of 10)
     - 0.3469
     - <= 0.5
     - LSB
     - met
     - extracted capbank; bench capdnl, tt, ss_cold, ff_hot, ss_hot, 10 mismatch samples

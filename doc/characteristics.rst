.. Written by purcal/datasheet.py (make datasheet) from .ci/run on a clean clone of 0fc1c06; not edited by hand.

Figures from .ci/run on a clean clone of 0fc1c06.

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
     - -1.018
     - 0.3222 (mean of 10)
     - 0.4402
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - fc_280k
     - Calibrated cutoff error at the 280 kHz code
     - -1.373
     - 0.4413 (mean of 10)
     - 1.046
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - func_tt
     - Whole circuit calibrates and sets both cutoffs, typical
     - 0.4549
     - 0.4549 to 0.5009
     - 0.5009
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt
   * - func_corners
     - Whole circuit calibrates and sets both cutoffs, every corner
     - -1.255
     - 0.4549 to 0.5009
     - 0.9737
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - atten_8m
     - Attenuation at 8 MHz relative to the passband
     - 45.15
     - 45.48
     - 46.48
     - >= 35
     - dB
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - noise
     - Input-referred noise, 20 kHz to 2.2 MHz, by .noise
     - 60.88
     - 71.19
     - 84.26
     - <= 100
     - uV
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - im3
     - IM3, tones at 700 and 800 kHz of 100 mV peak differential each
     - -104.2
     - -96.61
     - -81.69
     - <= -60
     - dBc
     - met on the schematic
     - schematic blocks, extracted capbank; bench im3, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - pm
     - Phase margin of each OTA in its integrator, 3 MHz code, capacitor code 0 and 127
     - 66.98
     - 69.94 to 81.85
     - 86.81
     - >= 60
     - deg
     - met on the schematic
     - schematic blocks, extracted capbank; bench loop, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - cm_pm
     - Phase margin of each OTA's common-mode loop
     - 63.74
     - 75.55 to 76.86
     - 82.39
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
     - 0.3217
     - 0.3217
     - 0.3217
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
     - 14.24
     - 14.24
     - 14.24
     - >= 0
     - ns
     - met
     - routed logic, OpenROAD; bench flow, no process corner
   * - flow_hold
     - Hold slack of the routed logic, slow and fast Liberty corners, 5% derate
     - 0.2
     - 0.2
     - 0.2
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
     - -1.018
     - 0.3222 (mean of 10)
     - 0.4402
     - >= -2, <= 2
     - %
     - met on the schematic (stretch)
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - fc_280k_tight
     - Calibrated cutoff error at the 280 kHz code, tight
     - -1.373
     - 0.4413 (mean of 10)
     - 1.046
     - >= -2, <= 2
     - %
     - met on the schematic (stretch)
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - im3_tight
     - IM3, tight
     - -104.2
     - -96.61
     - -81.69
     - <= -66
     - dBc
     - met on the schematic (stretch)
     - schematic blocks, extracted capbank; bench im3, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - uncal_spread
     - Cutoff error before calibration, nominal capacitor code, 2.2 MHz code
     - -21.24
     - -2.309 (mean of 10)
     - 20.67
     - none
     - %
     - measured on the schematic (stretch)
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - startup
     - Output common-mode error after a power-up that starts with every OTA output at VDD, which the filter must leave
     - 0.03598
     - 2.5
     - 12.12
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
     - 43.1 (mean of 10)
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
     - 0.778
     - 0.778
     - 0.778
     - >= -4, <= 4
     - %
     - met on the schematic
     - model, parameters from the model bench's block runs; bench model, tt
   * - pm_tt
     - Phase margin of each OTA in its integrator, 3 MHz code, capacitor code 0 and 127, at tt
     - 69.94
     - 69.94 to 81.85
     - 81.85
     - >= 60
     - deg
     - met on the schematic
     - schematic blocks, extracted capbank; bench loop, tt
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

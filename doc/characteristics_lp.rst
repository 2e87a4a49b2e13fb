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
   * - lp_fc
     - Calibrated cutoff error in low-power mode at the 280 kHz and 978 kHz codes (FSEL 0 and 16)
     - -0.8943
     - 0.5562 (mean of 20)
     - 0.9814
     - >= -4, <= 4
     - %
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - lp_fc_tight
     - Calibrated cutoff error in low-power mode at FSEL 0 and 16, tight
     - -0.8943
     - 0.5562 (mean of 20)
     - 0.9814
     - >= -2, <= 2
     - %
     - met on the schematic (stretch)
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold, 10 mismatch samples
   * - lp_noise
     - Input-referred noise in low-power mode, 20 kHz to f(n), FSEL 0 and 16, by .noise
     - 52.21
     - 61.72 to 72.99
     - 87.34
     - <= 100
     - uV
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - lp_power
     - Supply power in low-power mode at FSEL 0, calibration done
     - 1.663
     - 1.663
     - 1.663
     - <= 2
     - mW
     - met on the schematic
     - schematic blocks, extracted capbank; bench filter, tt
   * - lp_im3
     - IM3 in low-power mode, FSEL 16, tones at 300 and 400 kHz of 100 mV peak differential each
     - -84.55
     - -80.24
     - -73.54
     - <= -60
     - dBc
     - met on the schematic
     - schematic blocks, extracted capbank; bench im3, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - lp_im3_tight
     - IM3 in low-power mode, tight
     - -84.55
     - -80.24
     - -73.54
     - <= -66
     - dBc
     - met on the schematic (stretch)
     - schematic blocks, extracted capbank; bench im3, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - lp_pm
     - Phase margin of each OTA in its integrator, low-power mode, 978 kHz code, capacitor code 0 and 127
     - 64.12
     - 78.65 to 86.09
     - 91.56
     - >= 60
     - deg
     - met on the schematic
     - schematic blocks, extracted capbank; bench loop, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - lp_cm_pm
     - Phase margin of each OTA's common-mode loop, low-power mode, 978 kHz code
     - 64.9
     - 73.23 to 74.55
     - 78.09
     - >= 45
     - deg
     - met on the schematic
     - schematic blocks, extracted capbank; bench cmloop, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - lp_startup
     - Output common-mode error after a low-power start-up at the 280 kHz code from every OTA output at VDD
     - 0.2758
     - 0.8914
     - 2.488
     - <= 20
     - mV
     - met on the schematic
     - schematic blocks, extracted capbank; bench mode, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - lp_switch
     - Change of the output common mode and differential offset from 5 us after each LOWP edge to the end of its state, 978 kHz code
     - 2e-07
     - 2.113e-07 to 6.272e-07
     - 0.001283
     - <= 20
     - mV
     - met on the schematic
     - schematic blocks, extracted capbank; bench mode, tt, ss_cold, ff_hot, ss_hot, ff_cold
   * - model_lp_fc
     - Model cutoff against transistors, FSEL 16 in low-power mode, calibrated
     - -0.1115
     - -0.1115
     - -0.1115
     - >= -2, <= 2
     - %
     - met on the schematic
     - model, parameters from the model bench's block runs; bench model, tt

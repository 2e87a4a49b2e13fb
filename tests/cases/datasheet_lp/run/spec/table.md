| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply power from the transient, filter running, calibration done | at most 8 | 6.3 | mW | tt | 6.3 | 6.3 | met on the schematic |
| Calibrated cutoff error in low-power mode at FSEL 0 and 16 | at least -4, at most 4 | -2.5 | % | ss_hot sample 2 | -2.5 | 1.0 | met on the schematic |
| Calibrated cutoff error in low-power mode at FSEL 0 and 16, tight | at least -2, at most 2 | -2.5 | % | ss_hot sample 2 | -2.5 | 1.0 | failed on the schematic (stretch) |
| IM3 in low-power mode, tight | at most -66 | -70 | dBc | ss_hot | -75 | -70 | met on the schematic |
| Change of the output common mode and differential offset after each LOWP edge | at most 20 | 0.003 | mV | ss_hot | 2e-07 | 0.003 | met on the schematic |
| Model cutoff against transistors, FSEL 16 in low-power mode, calibrated | at least -2, at most 2 | 0.5 | % | tt | 0.5 | 0.5 | met on the schematic |

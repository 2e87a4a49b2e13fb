.. Written by purcal/sweep.py (make sweep) at 0696143 from the model bench at each corner
.. (signoff sim, extracted capbank) and the sweep's output in build/sweep; not edited by hand.

===============================================  ==============  ==============  ==============  ==============  ==============
Figure                                           tt              ss_cold         ff_hot          ss_hot          ff_cold
===============================================  ==============  ==============  ==============  ==============  ==============
code, transistors (model bench)                  43              82              79              13              17
code, model (model bench)                        43              82              77              13              18
model against transistors, 2.2 MHz, %            +0.14           -0.21           +1.02           +0.61           -0.25
model against transistors, FSEL 16 low power, %  -0.10           -0.38           +0.69           +0.04           -0.35
cutoff error over the 64 FSEL codes, %           -0.02 to +1.12  +0.14 to +0.41  +0.08 to +1.64  -1.78 to +0.61  -0.97 to -0.18
same, FSEL 0 to 16 in low power, %               +0.38 to +0.65  +0.26 to +0.56  +0.66 to +1.11  -1.01 to +0.02  -0.93 to -0.84
uncalibrated 2.2 MHz error at the tt code, %     +0.80           +23.99          +22.33          -18.37          -15.54
RC spread within codes 1 to 126                  0.672 to 1.333  0.822 to 1.635  0.807 to 1.572  0.553 to 1.097  0.571 to 1.134
calibrated 2.2 MHz error over it, %              +0.51 to +1.65  -0.10 to +1.53  +0.46 to +3.91  -0.12 to +0.73  -0.49 to +0.37
same, half unit out of the trim, %               +0.74 to +2.10  +0.13 to +1.98  +0.68 to +4.38  +0.16 to +1.16  -0.07 to +0.80
code against crossing, rounding, LSB             -0.50 to +0.50  -0.50 to +0.50  -0.49 to +0.50  -0.50 to +0.50  -0.50 to +0.50
code against crossing, truncation, LSB           -1.00 to -0.00  -1.00 to -0.00  -0.99 to -0.00  -1.00 to -0.00  -1.00 to -0.00
===============================================  ==============  ==============  ==============  ==============  ==============

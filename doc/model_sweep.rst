.. Written by purcal/sweep.py (make sweep) at c4e0dc2 from the model bench at each corner
.. (signoff sim, extracted capbank) and the sweep's output in build/sweep; not edited by hand.

===============================================  ==============  ==============  ==============  ==============  ==============
Figure                                           tt              ss_cold         ff_hot          ss_hot          ff_cold
===============================================  ==============  ==============  ==============  ==============  ==============
code, transistors (model bench)                  43              82              79              13              17
code, model (model bench)                        43              82              77              13              18
model against transistors, 2.2 MHz, %            +0.32           -0.11           +1.17           +0.80           -0.08
model against transistors, FSEL 16 low power, %  -0.11           -0.38           +0.68           +0.00           -0.35
cutoff error over the 64 FSEL codes, %           -0.02 to +1.09  +0.13 to +0.41  +0.04 to +1.56  -1.80 to +0.68  -0.99 to -0.28
same, FSEL 0 to 16 in low power, %               +0.40 to +0.70  +0.30 to +0.57  +0.67 to +1.17  -0.97 to +0.11  -0.88 to -0.83
uncalibrated 2.2 MHz error at the tt code, %     +0.78           +24.09          +22.33          -18.38          -15.64
RC spread within codes 1 to 126                  0.672 to 1.333  0.822 to 1.635  0.807 to 1.572  0.553 to 1.097  0.571 to 1.134
calibrated 2.2 MHz error over it, %              +0.48 to +1.63  -0.08 to +1.54  +0.39 to +3.85  -0.07 to +0.79  -0.57 to +0.29
same, half unit out of the trim, %               +0.71 to +2.08  +0.14 to +2.00  +0.61 to +4.32  +0.22 to +1.22  -0.14 to +0.73
code against crossing, rounding, LSB             -0.50 to +0.50  -0.50 to +0.50  -0.49 to +0.50  -0.50 to +0.50  -0.50 to +0.50
code against crossing, truncation, LSB           -1.00 to -0.00  -1.00 to -0.00  -0.99 to -0.00  -1.00 to -0.00  -1.00 to -0.00
===============================================  ==============  ==============  ==============  ==============  ==============

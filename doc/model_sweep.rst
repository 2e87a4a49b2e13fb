.. Written by purcal/sweep.py (make sweep) from the sweep's output in build/sweep; not edited by hand.

============================================  ==============  ==============  ==============  ==============  ==============
Figure                                        tt              ss_cold         ff_hot          ss_hot          ff_cold
============================================  ==============  ==============  ==============  ==============  ==============
code, transistors (model bench)               42              15              79              10              17
code, model (model bench)                     42              16              77              10              18
model against transistors, 2.2 MHz, %         +0.35           -0.44           +1.07           +0.78           -0.17
cutoff error over the 64 FSEL codes, %        +0.26 to +1.18  -1.00 to -0.16  -0.21 to +1.05  -0.05 to +2.26  -1.38 to -0.91
uncalibrated 2.2 MHz error at the tt code, %  +0.92           -16.23          +22.43          -18.23          -15.46
RC spread within codes 1 to 126               0.670 to 1.327  0.565 to 1.125  0.807 to 1.573  0.544 to 1.078  0.570 to 1.134
calibrated 2.2 MHz error over it, %           +0.32 to +1.34  -1.08 to -0.00  +0.02 to +3.25  +1.04 to +1.92  -1.17 to -0.13
same, half unit out of the trim, %            +0.54 to +1.78  -0.65 to +0.22  +0.24 to +3.71  +1.43 to +2.36  -0.74 to +0.09
code against crossing, rounding, LSB          -0.50 to +0.50  -0.50 to +0.50  -0.49 to +0.50  -0.50 to +0.50  -0.50 to +0.50
code against crossing, truncation, LSB        -1.00 to -0.00  -1.00 to -0.00  -0.99 to -0.00  -1.00 to -0.00  -1.00 to -0.00
============================================  ==============  ==============  ==============  ==============  ==============

.. Written by purcal/sweep.py (make sweep) from the sweep's output in build/sweep; not edited by hand.

============================================  ==============  ==============  ==============  ==============  ==============
Figure                                        tt              ss_cold         ff_hot          ss_hot          ff_cold
============================================  ==============  ==============  ==============  ==============  ==============
code, transistors (model bench)               43              82              79              13              17
code, model (model bench)                     43              82              77              13              18
model against transistors, 2.2 MHz, %         +0.21           -0.16           +1.07           +0.64           -0.17
cutoff error over the 64 FSEL codes, %        -0.05 to +0.84  +0.16 to +0.44  +0.07 to +1.33  -1.82 to +0.34  -1.01 to -0.51
uncalibrated 2.2 MHz error at the tt code, %  +0.59           +24.03          +22.00          -18.49          -15.73
RC spread within codes 1 to 126               0.672 to 1.333  0.822 to 1.635  0.807 to 1.572  0.553 to 1.097  0.571 to 1.134
calibrated 2.2 MHz error over it, %           +0.30 to +1.44  -0.03 to +1.60  +0.23 to +3.68  -0.32 to +0.52  -0.74 to +0.11
same, half unit out of the trim, %            +0.53 to +1.88  +0.20 to +2.05  +0.46 to +4.14  -0.04 to +0.95  -0.32 to +0.55
code against crossing, rounding, LSB          -0.50 to +0.50  -0.50 to +0.50  -0.49 to +0.50  -0.50 to +0.50  -0.50 to +0.50
code against crossing, truncation, LSB        -1.00 to -0.00  -1.00 to -0.00  -0.99 to -0.00  -1.00 to -0.00  -1.00 to -0.00
============================================  ==============  ==============  ==============  ==============  ==============

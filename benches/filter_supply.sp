* filter bench supplies: reference, bias and the filter's own supply
.include ../design/integrator.sp
.include ../design/biquad.sp
.include ../design/filter.sp
.include ../design/calibration.sp
.include ../design/calibration_top.sp

.csparam supply={vdd}

* supplies, reference and bias
* The filter has its own supply source, so that its current shows apart from the calibration
* side's, which the calibration deck measures with the calibration done.
VDD vdd 0 dc {vdd} pwl(0 0 0.5u {vdd})
VDDF vddf 0 dc {vdd} pwl(0 0 0.5u {vdd})
VREF vrefs 0 0.4
RREF vrefs vref 100
IBIAS vdd ibias dc 10u

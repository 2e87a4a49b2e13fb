* whole circuit: the levels above the leaf cells
.include ../design/integrator.sp
.include ../design/biquad.sp
.include ../design/filter.sp
.include ../design/calibration.sp
.include ../design/afc_logic.sp
.include ../design/purcal.sp

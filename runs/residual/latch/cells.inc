* tt corner, kit standard cells and the cells around the comparator
.include ../../../build/corners/tt.spice
.include ../../../build/corners/stdcells.spice
.include ../../../cells/bias.sp
.include ../../../cells/rarray.sp

* Whole-modulator bench set-up
.include cells/strix_top.spice
.include cells/strix_int1.spice
.include cells/strix_int2.spice
.include cells/strix_overload.spice
.include benches/lib/sense_mirror.sp
.include benches/lib/reference.sp

.param tclk=976.5625n
.param icm=8u

* KLU solves the whole modulator's transients about a quarter faster than the default solver
.option klu

Strix DC transfer
.include benches/lib/convert.sp
.end

Strix density at a quarter of full scale
.param idc_ua=1
.include benches/lib/convert.sp
.end

Strix start-up from a supply ramp
.include benches/lib/modulator.sp
.param idc_ua=1

* supply ramp over 10 us, reset tied high
vsup vdd 0 pwl(0 0 10u {vdd})

* reference current from a cascoded mirror on the same ramping supply
x_ref iref vdd reference_source

* clock from the end of the ramp, through 50 Ohm with 1 ns edges
v_clk clk_src 0 pulse(0 {vdd} 10.01u 1n 1n {tclk/2-1n} {tclk})
r_clk clk_src clk 50

* sense mirror at +1 uA
i_p 0 iin_p {icm + idc_ua*0.5u}
i_n 0 iin_n {icm - idc_ua*0.5u}
x_mirror iin_p iin_n 0 sense_mirror

xdut vdd 0 iin_p iin_n iref clk vdd bs strix_top

* the StrongARM regenerates in a few ns: trtol=1 keeps the truncation error there tight;
* reltol=1e-3 and a 50 ns step elsewhere ran 2.7 times faster than 1e-4 and 10 ns (doc/failures.rst)
.option reltol=1e-3 trtol=1
.tran 10n 120u 0 50n

.control
set num_threads=1
save v(bs) v(xdut.vmid) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(iin_p) v(iin_n)
run

* bits from the second clock cycle on
let first = 10.01u + 2.25*976.5625n
echo "first_sample_s $&first" > cycles.txt
echo "cycles 108" >> cycles.txt
echo "idc_ua 1" >> cycles.txt
echo "ramp_end_s 1e-05" >> cycles.txt
wrdata startup.dat v(bs) v(xdut.vmid) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(iin_p) v(iin_n)
.endc
.end

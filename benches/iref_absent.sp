Strix with the reference pin open until cycle 40
.include benches/lib/modulator.sp
.param idc_ua=2
.param arrive_s={10n + 40*tclk + 20n}

* supply
vsup vdd 0 {vdd}

* reference current, open until arrive_s, then 1 uA within 100 ns
* The 1 GOhm of the usual reference model is left out, because it would feed about 1 nA
* into the open pin. At 1 uA it would move the full scale by less than 0.1%.
v_ref ref_supply 0 {vdd}
i_ref ref_supply iref pwl(0 0 {arrive_s} 0 {arrive_s+100n} 1u)

* clock and reset through 50 Ohm with 1 ns edges
v_clk clk_src 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
r_clk clk_src clk 50
v_rst rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
r_rst rst_src rst_n 50

* sense mirror at +2 uA
i_p 0 iin_p {icm + idc_ua*0.5u}
i_n 0 iin_n {icm - idc_ua*0.5u}
x_mirror iin_p iin_n 0 sense_mirror

xdut vdd 0 iin_p iin_n iref clk rst_n bs strix_top

* the StrongARM regenerates in a few ns: trtol=1 keeps the truncation error there tight;
* reltol=1e-3 and a 50 ns step elsewhere ran 2.7 times faster than 1e-4 and 10 ns (doc/failures.rst)
.option reltol=1e-3 trtol=1
.tran 10n 138.5u 0 50n

.control
set num_threads=1
save v(bs) v(iref) v(iin_p) v(iin_n) v(xdut.v1p) v(xdut.v1n) v(xdut.vmid) v(xdut.nbias) vsup#branch
run

* write the timing; recovery counts from the first rising edge after the reference arrives
let arrive_s = 10n + 40*976.5625n + 20n
echo "first_sample_s 7.09008e-06" > cycles.txt
echo "first_cycle 6" >> cycles.txt
echo "cycles 100" >> cycles.txt
echo "final_density 0.75" >> cycles.txt
echo "arrive_s $&arrive_s" >> cycles.txt
echo "arrive_cycle 41" >> cycles.txt
wrdata iref.dat v(bs) v(iref) v(iin_p) v(iin_n) v(xdut.v1p) v(xdut.v1n) v(xdut.vmid) v(xdut.nbias) vsup#branch
.endc
.end

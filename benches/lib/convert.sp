* DC conversion run of strix_top
.include benches/lib/modulator.sp

* supply
vsup vdd 0 {vdd}

* reference current from a cascoded mirror on its own supply
v_ref ref_supply 0 {vdd}
x_ref iref ref_supply reference_source

* clock and reset through 50 Ohm with 1 ns edges
v_clk clk_src 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
r_clk clk_src clk 50
v_rst rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
r_rst rst_src rst_n 50

* sense mirror
i_p 0 iin_p {icm + idc_ua*0.5u}
i_n 0 iin_n {icm - idc_ua*0.5u}
x_mirror iin_p iin_n 0 sense_mirror

xdut vdd 0 iin_p iin_n iref clk rst_n bs strix_top

* the StrongARM regenerates in a few ns; a tight truncation error keeps its decisions right
.option reltol=1e-4 trtol=1
.tran 10n 202.2u 0 10n

.control
set num_threads=1
save v(bs) v(xdut.v1p) v(xdut.v1n) vsup#branch
run

* cycles 6 to 205; bs holds cycle k's decision after the falling edge
let first = 10n + 7.25*976.5625n
let from_t = 10n + 6*976.5625n
let to_t = 10n + 206*976.5625n
echo "first_sample_s $&first" > cycles.txt
echo "cycles 200" >> cycles.txt
wrdata bits.dat v(bs) v(xdut.v1p) v(xdut.v1n)

meas tran idd_avg avg vsup#branch from=$&from_t to=$&to_t
let idd_ua = -idd_avg*1e6
print idd_ua
.endc

Strix reset pulsed for one clock period mid-conversion
.include benches/lib/modulator.sp
.param idc_ua=2
.param pulse_s={10n + 26.25*tclk}

* supply
vsup vdd 0 {vdd}

* reference current from a cascoded mirror on its own supply
v_ref ref_supply 0 {vdd}
x_ref iref ref_supply reference_source

* clock and reset through 50 Ohm with 1 ns edges
* rst_n falls and rises a quarter period after a rising clock edge, clear of both clock
* edges, so the synchroniser sees no recovery or removal race.
v_clk clk_src 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
r_clk clk_src clk 50
v_rst rst_src 0 pwl(0 0 2u 0 2.001u {vdd} {pulse_s} {vdd} {pulse_s+1n} 0 {pulse_s+tclk} 0 {pulse_s+tclk+1n} {vdd})
r_rst rst_src rst_n 50

* sense mirror at +2 uA
i_p 0 iin_p {icm + idc_ua*0.5u}
i_n 0 iin_n {icm - idc_ua*0.5u}
x_mirror iin_p iin_n 0 sense_mirror

xdut vdd 0 iin_p iin_n iref clk rst_n bs strix_top

* the StrongARM regenerates in a few ns: trtol=1 keeps the truncation error there tight;
* reltol=1e-3 and a 50 ns step elsewhere ran 2.7 times faster than 1e-4 and 10 ns (doc/failures.rst)
.option reltol=1e-3 trtol=1
.tran 10n 128u 0 50n

.control
set num_threads=1
save v(bs) v(rst_n) v(xdut.rst) v(iin_p) v(iin_n) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vmid)
run

* write the timing; the post script finds the release in v(xdut.rst)
echo "first_sample_s 7.09008e-06" > cycles.txt
echo "first_cycle 6" >> cycles.txt
echo "cycles 100" >> cycles.txt
echo "final_density 0.75" >> cycles.txt
wrdata reset.dat v(bs) v(rst_n) v(xdut.rst) v(iin_p) v(iin_n) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vmid)
.endc
.end

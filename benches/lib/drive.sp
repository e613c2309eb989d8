* Whole-modulator drive: supply, reference, clock, reset and the sense mirror around strix_top
* The bench adds the two input currents i_p into iin_p and i_n into iin_n.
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
x_mirror iin_p iin_n 0 sense_mirror

xdut vdd 0 iin_p iin_n iref clk rst_n bs strix_top

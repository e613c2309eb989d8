Strix load step to three times full scale
.include cells/strix_top.spice
.include cells/strix_int1.spice
.include cells/strix_int2.spice
.include benches/lib/sense_mirror.sp

.param tclk=976.5625n
.param icm=8u
.param step_cycle=26
.param tstep={10n + step_cycle*tclk + 20n}

* supply and reference
vsup vdd 0 {vdd}
i_ref 0 iref 1u
r_ref iref 0 20meg

* clock and reset through 50 Ohm with 1 ns edges
v_clk clk_src 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
r_clk clk_src clk 50
v_rst rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
r_rst rst_src rst_n 50

* sense mirror: zero, +12 uA for 20 us, then +2 uA
i_p 0 iin_p pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm+6u} {tstep+20u} {icm+6u} {tstep+20u+1n} {icm+1u})
i_n 0 iin_n pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm-6u} {tstep+20u} {icm-6u} {tstep+20u+1n} {icm-1u})
x_mirror iin_p iin_n 0 sense_mirror

xdut vdd 0 iin_p iin_n iref clk rst_n bs strix_top

.tran 10n 146.5u 0 10n

.control
set num_threads=1
save v(bs) v(iin_p) v(iin_n)

* the step lands right after the rising edge of cycle 26, then of cycle 27
echo "first_sample_s 7.09008e-06" > cycles.txt
echo "first_cycle 6" >> cycles.txt
echo "cycles 143" >> cycles.txt
echo "final_density 0.75" >> cycles.txt
run
wrdata step0.dat v(bs) v(iin_p) v(iin_n)
echo "step_cycle0 26" >> cycles.txt
let step_s0 = 10n + 26*976.5625n + 20n
echo "step_s0 $&step_s0" >> cycles.txt
echo "down_cycle0 47" >> cycles.txt

alterparam step_cycle=27
reset
run
wrdata step1.dat v(bs) v(iin_p) v(iin_n)
echo "step_cycle1 27" >> cycles.txt
let step_s1 = 10n + 27*976.5625n + 20n
echo "step_s1 $&step_s1" >> cycles.txt
echo "down_cycle1 48" >> cycles.txt
.endc
.end

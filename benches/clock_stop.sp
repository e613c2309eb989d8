Strix clock stopped for 20 us mid-conversion
.include benches/lib/modulator.sp
.param idc_ua=2
.param stop_cycle=26
.param stop_high=0
.param tstop={10n + stop_cycle*tclk}

* supply
vsup vdd 0 {vdd}

* reference current from a cascoded mirror on its own supply
v_ref ref_supply 0 {vdd}
x_ref iref ref_supply reference_source

* clock and reset through 50 Ohm with 1 ns edges
* The gate and hold levels change only where the free clock already sits at the level that
* they force, so every edge that reaches clk is one of the free clock's own.
v_free free 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
v_gate gate 0 pwl(0 1 {tstop+0.75*tclk} 1 {tstop+0.75*tclk+1n} {stop_high} {tstop+20.75*tclk} {stop_high} {tstop+20.75*tclk+1n} 1)
v_hold hold 0 pwl(0 0 {tstop+0.25*tclk} 0 {tstop+0.25*tclk+1n} {stop_high*vdd} {tstop+20.25*tclk} {stop_high*vdd} {tstop+20.25*tclk+1n} 0)
b_clk clk_src 0 v = max(v(free)*v(gate), v(hold))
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
.tran 10n 144.5u 0 50n

.control
set num_threads=1
save v(bs) v(xdut.q) v(iin_p) v(iin_n) v(xdut.v1p) v(xdut.v1n) v(xdut.vmid)

* stop low after cycle 26, so the clock skips cycles 27 to 46
echo "first_sample_s 7.09008e-06" > cycles.txt
echo "first_cycle 6" >> cycles.txt
echo "cycles 100" >> cycles.txt
echo "final_density 0.75" >> cycles.txt
run
wrdata stop0.dat v(bs) v(xdut.q) v(iin_p) v(iin_n) v(xdut.v1p) v(xdut.v1n) v(xdut.vmid)
let stop_s0 = 10n + 26.5*976.5625n
let restart_s0 = 10n + 47*976.5625n
echo "stop_cycle0 26" >> cycles.txt
echo "stop_high0 0" >> cycles.txt
echo "stop_s0 $&stop_s0" >> cycles.txt
echo "restart_s0 $&restart_s0" >> cycles.txt
echo "restart_cycle0 47" >> cycles.txt

* stop low again in the latest earlier cycle whose bit differs from cycle 26's
let sample_26 = 10n + 27.25*976.5625n
let sample_25 = 10n + 26.25*976.5625n
let sample_24 = 10n + 25.25*976.5625n
let sample_23 = 10n + 24.25*976.5625n
meas tran bit_26 find v(bs) at=$&sample_26
meas tran bit_25 find v(bs) at=$&sample_25
meas tran bit_24 find v(bs) at=$&sample_24
meas tran bit_23 find v(bs) at=$&sample_23
let high_26 = bit_26 gt 0.9
let cycle1 = 22
if (bit_23 gt 0.9) ne high_26
  let cycle1 = 23
end
if (bit_24 gt 0.9) ne high_26
  let cycle1 = 24
end
if (bit_25 gt 0.9) ne high_26
  let cycle1 = 25
end
let stop_s1 = 10n + (cycle1 + 0.5)*976.5625n
let restart_s1 = 10n + (cycle1 + 21)*976.5625n
let restart1 = cycle1 + 21
echo "stop_cycle1 $&cycle1" >> cycles.txt
echo "stop_high1 0" >> cycles.txt
echo "stop_s1 $&stop_s1" >> cycles.txt
echo "restart_s1 $&restart_s1" >> cycles.txt
echo "restart_cycle1 $&restart1" >> cycles.txt

* stop high in whichever of the two cycles decided a 0, where the held DAC adds to the input
let cycle2 = 26
if high_26
  let cycle2 = cycle1
end
let stop_s2 = 10n + cycle2*976.5625n
let restart_s2 = 10n + (cycle2 + 20.5)*976.5625n
let restart2 = cycle2 + 21
echo "stop_cycle2 $&cycle2" >> cycles.txt
echo "stop_high2 1" >> cycles.txt
echo "stop_s2 $&stop_s2" >> cycles.txt
echo "restart_s2 $&restart_s2" >> cycles.txt
echo "restart_cycle2 $&restart2" >> cycles.txt

* keep the cycles as variables, since each run's vectors go with its own plot
set cycle1 = $&cycle1
set cycle2 = $&cycle2

alterparam stop_cycle = $cycle1
reset
run
wrdata stop1.dat v(bs) v(xdut.q) v(iin_p) v(iin_n) v(xdut.v1p) v(xdut.v1n) v(xdut.vmid)

alterparam stop_cycle = $cycle2
alterparam stop_high = 1
reset
run
wrdata stop2.dat v(bs) v(xdut.q) v(iin_p) v(iin_n) v(xdut.v1p) v(xdut.v1n) v(xdut.vmid)
.endc
.end

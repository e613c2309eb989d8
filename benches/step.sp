Strix load step to three times full scale
.include benches/lib/drive.sp
.param step_cycle=26
.param polarity=1
.param tstep={10n + step_cycle*tclk + 20n}

* sense mirror: zero, 12 uA for 20 us, then 2 uA, upward or downward
i_p 0 iin_p pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm+polarity*6u} {tstep+20u} {icm+polarity*6u} {tstep+20u+1n} {icm+polarity*1u})
i_n 0 iin_n pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm-polarity*6u} {tstep+20u} {icm-polarity*6u} {tstep+20u+1n} {icm-polarity*1u})

* the StrongARM regenerates in a few ns: trtol=1 keeps the truncation error there tight;
* reltol=1e-3 and a 50 ns step elsewhere ran 2.7 times faster than 1e-4 and 10 ns (doc/failures.rst)
.option reltol=1e-3 trtol=1
.tran 10n 146.5u 0 50n

.control
set num_threads=1
save v(bs) v(iin_p) v(iin_n) v(xdut.v2p) v(xdut.v2n) v(xdut.vmid) v(xdut.v1p) v(xdut.v1n)

* the first step lands right after the rising edge of cycle 26
echo "first_sample_s 7.09008e-06" > cycles.txt
echo "first_cycle 6" >> cycles.txt
echo "cycles 143" >> cycles.txt
echo "runs 4" >> cycles.txt
run
wrdata step0.dat v(bs) v(iin_p) v(iin_n) v(xdut.v2p) v(xdut.v2n) v(xdut.vmid) v(xdut.v1p) v(xdut.v1n)
let step_s0 = 10n + 26*976.5625n + 20n
set step0_time = "$&step_s0"
echo "step_cycle0 26" >> cycles.txt
echo "step_s0 $step0_time" >> cycles.txt
echo "down_cycle0 47" >> cycles.txt
echo "polarity0 1" >> cycles.txt
echo "final_density0 0.75" >> cycles.txt

* the second step lands in the latest earlier cycle whose bit differs from cycle 26's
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
let down1 = cycle1 + 21
let step_s1 = 10n + cycle1*976.5625n + 20n

* each run makes a plot of its own, so the later runs read these as variables
set step1_cycle = "$&cycle1"
set step1_time = "$&step_s1"
set step1_down = "$&down1"

alterparam step_cycle = $step1_cycle
reset
run
wrdata step1.dat v(bs) v(iin_p) v(iin_n) v(xdut.v2p) v(xdut.v2n) v(xdut.vmid) v(xdut.v1p) v(xdut.v1n)
echo "step_cycle1 $step1_cycle" >> cycles.txt
echo "step_s1 $step1_time" >> cycles.txt
echo "down_cycle1 $step1_down" >> cycles.txt
echo "polarity1 1" >> cycles.txt
echo "final_density1 0.75" >> cycles.txt

* the same two landings downward: the record before the step is the same
alterparam polarity = -1
reset
run
wrdata step2.dat v(bs) v(iin_p) v(iin_n) v(xdut.v2p) v(xdut.v2n) v(xdut.vmid) v(xdut.v1p) v(xdut.v1n)
echo "step_cycle2 $step1_cycle" >> cycles.txt
echo "step_s2 $step1_time" >> cycles.txt
echo "down_cycle2 $step1_down" >> cycles.txt
echo "polarity2 -1" >> cycles.txt
echo "final_density2 0.25" >> cycles.txt

alterparam step_cycle = 26
reset
run
wrdata step3.dat v(bs) v(iin_p) v(iin_n) v(xdut.v2p) v(xdut.v2n) v(xdut.vmid) v(xdut.v1p) v(xdut.v1n)
echo "step_cycle3 26" >> cycles.txt
echo "step_s3 $step0_time" >> cycles.txt
echo "down_cycle3 47" >> cycles.txt
echo "polarity3 -1" >> cycles.txt
echo "final_density3 0.25" >> cycles.txt
.endc
.end

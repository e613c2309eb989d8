* DC conversion run of strix_top
.include benches/lib/convert_circuit.sp

* the StrongARM regenerates in a few ns: trtol=1 keeps the truncation error there tight;
* reltol=1e-3 and a 50 ns step elsewhere ran 2.7 times faster than 1e-4 and 10 ns (doc/failures.rst)
.option reltol=1e-3 trtol=1
.tran 10n 202.2u 0 50n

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

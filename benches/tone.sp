Strix tone through the whole modulator
.include benches/lib/drive.sp

* -3 dBFS, seven periods in the 4,096-cycle record
.param tone_bin=7
.param record=4096
.param amplitude={4u*10**(-3/20)}
.param ftone={tone_bin/(record*tclk)}
i_p 0 iin_p sin({icm} {amplitude/2} {ftone} 0 0 0)
i_n 0 iin_n sin({icm} {-amplitude/2} {ftone} 0 0 0)

* the StrongARM regenerates in a few ns: trtol=1 keeps the truncation error there tight;
* reltol=1e-3 and a 50 ns step elsewhere ran 2.7 times faster than 1e-4 and 10 ns (doc/failures.rst)
.option reltol=1e-3 trtol=1
.tran 10n 4.0696m 0 50n

.control
set num_threads=1
save v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
run

* 64 cycles of settling from cycle 6, then the record; bs holds cycle k's decision after the falling edge
let first = 10n + 71.25*976.5625n
echo "first_sample_s $&first" > cycles.txt
echo "cycles 4096" >> cycles.txt
echo "tone_bin 7" >> cycles.txt
echo "amplitude_dbfs -3" >> cycles.txt
linearize v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
wrdata tone.dat v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end

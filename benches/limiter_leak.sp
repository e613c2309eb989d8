Strix second integrator limiter at the largest normal swing
.param idc_ua=3.5
.include benches/lib/convert_circuit.sp

* the StrongARM regenerates in a few ns: trtol=1 keeps the truncation error there tight;
* reltol=1e-3 and a 50 ns step elsewhere ran 2.7 times faster than 1e-4 and 10 ns (doc/failures.rst)
.option reltol=1e-3 trtol=1
.tran 10n 202.2u 0 50n

.control
set num_threads=1
let i_na = -1
let v2_peak_mv = -1
save v(xdut.v2p) v(xdut.v2n) @m.xdut.x_int2.x_limiter.xln.msky130_fd_pr__nfet_01v8[id] @m.xdut.x_int2.x_limiter.xlp.msky130_fd_pr__nfet_01v8[id]
run

* cycles 6 to 205, as the density run counts them
let from_t = 10n + 6*976.5625n
let to_t = 10n + 206*976.5625n
let limiter = abs(@m.xdut.x_int2.x_limiter.xln.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.x_int2.x_limiter.xlp.msky130_fd_pr__nfet_01v8[id])
let v2 = abs(v(xdut.v2p) - v(xdut.v2n))
meas tran limiter_max max limiter from=$&from_t to=$&to_t
meas tran v2_max max v2 from=$&from_t to=$&to_t
let i_na = limiter_max*1e9
let v2_peak_mv = v2_max*1000
print v2_peak_mv i_na
.endc
.end

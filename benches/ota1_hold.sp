* OTA1 virtual ground under an input step

.include cells/strix_int1.spice
.include benches/lib/sense_mirror.sp

.param tclk=976.5625n
.param icm=8u
.param tstep=20u
.param istep=8u

* supply and bias
vsup vdd 0 {vdd}
v_int vdd_int 0 {vdd}
i_ref vdd iref 1u
r_ref vdd iref 1g
x_bias vdd 0 iref vmid nbias ncas pbias pcas nbias_ref ndac2 strix_bias

* reset released at 5 us through 50 Ohm
v_rst rst_src 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
r_rst rst_src rst 50

* sense mirror with the step
i_p 0 vgp pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm+istep})
i_n 0 vgn pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm-istep})
x_mirror vgp vgn 0 sense_mirror

* integrator under test
xdut vdd_int 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas strix_int1

* next stage input pair
* Stands in for the lvt pair of the second OTA: its gates and its two unit tails.
xnext_p vdd v1p next_source_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_n vdd v1n next_source_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_tail_p next_source_p nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnext_tail_n next_source_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 1n {tstep+tclk} 0 2n

.control
set num_threads=1
save v(vgp) v(vgn) v(v1p) v(v1n) v_int#branch
let peak_mv = -1
let idd_int1_ua = -1
run

* idle current of the integrator before the step
meas tran idd_avg avg v_int#branch from=15u to=19.9u
let idd_int1_ua = -idd_avg*1e6

* peak input difference over one period after the step
let error = abs(v(vgp) - v(vgn))
meas tran error_max max error from=19.999u to=20.97u
let peak_mv = error_max*1000
meas tran v1_end find v(v1p) at=20.97u
meas tran v1n_end find v(v1n) at=20.97u
let state_mv = (v1_end - v1n_end)*1000
print peak_mv idd_int1_ua state_mv
.endc

.end

* OTA1 virtual ground under DAC edges and a step

.include cells/strix_int1.spice
.include cells/strix_int2.spice
.include benches/lib/sense_mirror.sp
.include benches/lib/reference.sp

.param tclk=976.5625n
.param icm=8u
.param istep=6u
.param tedge={10n + 21*tclk}
.param tstep={tedge + 20n}
.csparam tclk={tclk}
.csparam tedge={tedge}

* supply and bias
vsup vdd 0 {vdd}
v_int vdd_int 0 {vdd}
v_ref ref_supply 0 {vdd}
x_ref iref ref_supply reference_source
x_bias vdd 0 vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* Reset is released in the middle of a 1-bit cycle, so the state then swings about zero.
v_rst rst_src 0 pwl(0 {vdd} {10n + 4.5*tclk} {vdd} {10n + 4.5*tclk + 1n} 0)
r_rst rst_src rst 50

* sense mirror with the step, 20 ns after the DAC edge of a 0-bit cycle
* The 6 uA step and DAC1's 2 uA a side in that cycle put 8 uA a side on the integrator.
i_p 0 vgp pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm+istep})
i_n 0 vgn pwl(0 {icm} {tstep} {icm} {tstep+1n} {icm-istep})
x_mirror vgp vgn 0 sense_mirror

* DAC1 toggling every cycle, all eight cells on one bit
v_q q_src 0 pulse(0 {vdd} 10n 1n 1n {tclk-1n} {2*tclk})
r_q q_src q 50
v_qb qb_src 0 pulse({vdd} 0 10n 1n 1n {tclk-1n} {2*tclk})
r_qb qb_src qb 50
x_dac1 vdd 0 iref ncas q qb q qb vgp vgn strix_dac1

* integrator under test
xdut vdd_int 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas knee_ref strix_int1

* second integrator as load, held at mid-scale
x_int2 vdd 0 v1p v1n v2p v2n rst vmid nbias ncas pbias pcas strix_int2
r_hold_2 v2p v2n 100meg

* DAC2 split two and two, comparator idle
v_q2 q2 0 {vdd}
v_qb2 qb2 0 0
x_dac2_0 vdd 0 q2 qb2 v2p v2n ndac2 ncas strix_dac
x_dac2_1 vdd 0 q2 qb2 v2p v2n ndac2 ncas strix_dac
x_dac2_2 vdd 0 qb2 q2 v2p v2n ndac2 ncas strix_dac
x_dac2_3 vdd 0 qb2 q2 v2p v2n ndac2 ncas strix_dac
v_clk clk_source 0 0
r_clk clk_source clk 50
x_comp vdd 0 clk v2p v2n q_comp qb_comp strix_comp

* replica of one unit of OTA1's input device
* The extracted core's devices carry no names, so the pair's transconductance is read from a
* replica biased at XM1's terminal voltages with its source at ground.
v_rep_gate rep_gate 0 0
v_rep_drain rep_drain 0 0
v_rep_body rep_body 0 0
x_rep_pair rep_drain rep_gate 0 rep_body sky130_fd_pr__nfet_01v8_lvt w=6.4 l=2

.tran 1n {tedge+tclk} 0 2n

.control
set num_threads=1
let peak_mv = -1
let dac_edge_mv = -1
let offset_mv = -999
let idd_int1_ua = -1
let gm1_us = -1

* first stage's transconductance at the operating point
* One output side of the first stage moves gm/2 per volt of differential input, and XM1 is
* four units.
let rep_drain = 0
let rep_gate = 0
let rep_body = 0
op
let rep_drain = v(xdut.xcore.xota_top_p) - v(xdut.xcore.xota_tail)
let rep_gate = v(vgp) - v(xdut.xcore.xota_tail)
let rep_body = -v(xdut.xcore.xota_tail)
alter v_rep_drain dc = $&rep_drain
alter v_rep_gate dc = $&rep_gate
alter v_rep_body dc = $&rep_body
op
let gm1_us = 4*@m.x_rep_pair.msky130_fd_pr__nfet_01v8_lvt[gm]/2*1e6
print gm1_us

save v(vgp) v(vgn) v(v1p) v(v1n) v_int#branch
run
let error = v(vgp) - v(vgn)

* rest window of ten cycles, DAC1 toggling
let rest_start = 10n + 10*tclk
let rest_stop = 10n + 20*tclk
meas tran idd_avg avg v_int#branch from=$&rest_start to=$&rest_stop
meas tran offset avg error from=$&rest_start to=$&rest_stop
let idd_int1_ua = -idd_avg*1e6
let offset_mv = offset*1000

* largest excursion from the offset at a DAC edge
let excursion = abs(error - offset)
meas tran excursion_max max excursion from=$&rest_start to=$&rest_stop
let dac_edge_mv = excursion_max*1000

* The step cycle: the DAC edge into the 0-bit cycle, then the step 20 ns later.
let error_abs = abs(error)
let step_start = tedge - 1n
let step_stop = tedge + tclk - 2n
meas tran error_max max error_abs from=$&step_start to=$&step_stop
let peak_mv = error_max*1000
meas tran v1p_end find v(v1p) at=$&step_stop
meas tran v1n_end find v(v1n) at=$&step_stop
let state_mv = (v1p_end - v1n_end)*1000
print peak_mv dac_edge_mv offset_mv idd_int1_ua state_mv
.endc

.end

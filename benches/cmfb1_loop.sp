* OTA1 common-mode loops

.include benches/lib/sense_mirror.sp
.include cells/strix_ota1.spice

.param icm=8u

* supply and bias
vsup vdd 0 {vdd}
i_ref vdd iref 1u
r_ref vdd iref 1g
x_bias vdd 0 iref vmid nbias ncas pbias pcas nbias_ref ndac2 strix_bias

* sense mirror
i_p 0 vgp {icm}
i_n 0 vgn {icm}
x_mirror vgp vgn 0 sense_mirror

* integrator built from its blocks as in strix_int1
xota vdd 0 vgp vgn v1p v1n vmid nbias ncas pbias pcas cmfb1_top cmfb1_gate target target_gate strix_ota1_core
xc1_p vgp v1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xc1_n vgn v1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xcd vgp vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xicmfb vdd 0 vgp vgn vmid nbias ncas pbias pcas strix_icmfb
xclamp vdd 0 v1p v1n vgp vgn vmid nbias ncas pbias pcas strix_clamp

* next stage input pair
* Stands in for the lvt pair of the second OTA: its gates and its two unit tails.
xnext_p vdd v1p next_source_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_n vdd v1n next_source_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_tail_p next_source_p nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnext_tail_n next_source_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tian probes
* The first-stage loop is broken at the gates of the folding sources, the output loop at
* the first-stage cmfb's reference gates; each run switches on one source.
.param vfirst=1 ifirst=0 voutput=0 ioutput=0
v_first cmfb1_gate cmfb1_top dc 0 ac {vfirst}
i_first 0 cmfb1_top dc 0 ac {ifirst}
v_output target_gate target dc 0 ac {voutput}
i_output 0 target dc 0 ac {ioutput}

.control
set num_threads=1
let pm_first_deg = -999
let pm_output_deg = -999
let pm_deg = -999
save v(cmfb1_top) v(cmfb1_gate) i(v_first) v(target) v(target_gate) i(v_output)
op

* first-stage loop
ac dec 20 1 1g
let tv = -v(cmfb1_top)/v(cmfb1_gate)
alterparam vfirst=0
alterparam ifirst=1
reset
ac dec 20 1 1g
let current_forward = -i(v_first)
let ti = (1 - current_forward)/current_forward
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* each loop is negative where its phase at 1 Hz is near 0 or -90 degrees
meas ac first_gain_db find loop_db at=1
meas ac first_phase_raw find loop_deg at=1
meas ac first_ugf_hz when loop_db=0
meas ac first_phase_at_ugf find loop_deg at=first_ugf_hz
let turns = floor((first_phase_raw + 225)/360)
let pm_first_deg = 180 + first_phase_at_ugf - 360*turns

* output loop
alterparam ifirst=0
alterparam voutput=1
reset
ac dec 20 1 1g
let tv = -v(target)/v(target_gate)
alterparam voutput=0
alterparam ioutput=1
reset
ac dec 20 1 1g
let current_forward = -i(v_output)
let ti = (1 - current_forward)/current_forward
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac output_gain_db find loop_db at=1
meas ac output_phase_raw find loop_deg at=1
meas ac output_ugf_hz when loop_db=0
meas ac output_phase_at_ugf find loop_deg at=output_ugf_hz
let turns = floor((output_phase_raw + 225)/360)
let pm_output_deg = 180 + output_phase_at_ugf - 360*turns

let pm_deg = pm_first_deg
if pm_output_deg < pm_first_deg
  let pm_deg = pm_output_deg
end
print pm_first_deg pm_output_deg pm_deg
.endc

.end

Strix first OTA common-mode loops
.include benches/lib/int1_bench.sp

* input at the common mode, DAC1 split four and four
i_p 0 vgp {icm}
i_n 0 vgn {icm}
v_q1a q1a 0 {vdd}
v_qb1a qb1a 0 0
v_q1b q1b 0 0
v_qb1b qb1b 0 {vdd}

* converting integrator, both common-mode nets brought out
xcore vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ v1p v1n v1p v1n vgp vgn cmfb1_top cmfb1_gate target target_gate
+ knee_error knee_error knee_ref strix_int1_core

* DC path around the integrator: a 10 MOhm resistor beside each C1 holds the outputs within
* some 0.25 V of each other under mismatch, so the loops are read at the converting point and
* not with the integrator run into its clamp. Against C1's 27 pF it adds a pole near 0.6 Hz.
r_dc_p v1n vgp 10meg
r_dc_n v1p vgn 10meg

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
let ugf_hz = -1
let crossings = 0
let first_ugf_hz = -1
let first_crossings = 0
let output_ugf_hz = -1
let output_crossings = 0
save v(cmfb1_top) v(cmfb1_gate) i(v_first) v(target) v(target_gate) i(v_output) v(v1p) v(v1n)
op
let v1_diff_op = 1000*(v(v1p) - v(v1n))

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
meas ac first_phase_raw find loop_deg at=1
let turns = floor((first_phase_raw + 225)/360)
.include benches/lib/loop_margin.sp
let pm_first_deg = pm_deg
let first_crossings = crossings
let first_ugf_hz = ugf_hz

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
meas ac output_phase_raw find loop_deg at=1
let turns = floor((output_phase_raw + 225)/360)
.include benches/lib/loop_margin.sp
let pm_output_deg = pm_deg
let output_crossings = crossings
let output_ugf_hz = ugf_hz

let pm_deg = pm_first_deg
if pm_output_deg < pm_first_deg
  let pm_deg = pm_output_deg
end
let v1_diff_mv = op1.v1_diff_op
print first_ugf_hz first_crossings output_ugf_hz output_crossings
print v1_diff_mv
print pm_first_deg pm_output_deg pm_deg
.endc

.end

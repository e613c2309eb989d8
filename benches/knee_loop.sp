Strix clamp knee reference loop phase margin
.include benches/lib/int1_bench.sp

* input at rest, or 12 uA differential that holds the clamp engaged
.param excess=0
i_p 0 vgp {icm + excess/2}
i_n 0 vgn {icm - excess/2}
v_q1a q1a 0 {vdd}
v_qb1a qb1a 0 0
v_q1b q1b 0 0
v_qb1b qb1b 0 {vdd}

* converting integrator, opened between the knee amplifier and the knee sink's gate
xcore vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ v1p v1n v1p v1n vgp vgn cmfb1_top cmfb1_top target target
+ knee_error knee_gate knee_ref strix_int1_core

* tian probe
.param vprobe=1 iprobe=0
v_probe knee_gate knee_error dc 0 ac {vprobe}
i_probe 0 knee_error dc 0 ac {iprobe}

.control
set num_threads=1
let pm_deg = -999
let ugf_hz = -1
let crossings = 0
let pm_rest_deg = -999
let pm_clamped_deg = -999
let ugf_rest_hz = -1
let ugf_clamped_hz = -1
let v1_rest_mv = 0
let v1_clamped_mv = 0
save v(knee_error) v(knee_gate) i(v_probe) v(v1p) v(v1n)

* at rest
op
let v1_rest_mv = 1000*(v(v1p) - v(v1n))
ac dec 20 1 1g
let tv = -v(knee_error)/v(knee_gate)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 1 1g
let current_forward = -i(v_probe)
let ti = (1 - current_forward)/current_forward
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_deg = 180/pi*cph(loop)
let turns = floor((loop_deg[0] + 225)/360)
.include benches/lib/loop_margin.sp
let pm_rest_deg = pm_deg
let ugf_rest_hz = ugf_hz

* clamped
alterparam excess=12u
alterparam vprobe=1
alterparam iprobe=0
reset
op
let v1_clamped_mv = 1000*(v(v1p) - v(v1n))
ac dec 20 1 1g
let tv = -v(knee_error)/v(knee_gate)
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 1 1g
let current_forward = -i(v_probe)
let ti = (1 - current_forward)/current_forward
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_deg = 180/pi*cph(loop)
let turns = floor((loop_deg[0] + 225)/360)
.include benches/lib/loop_margin.sp
let pm_clamped_deg = pm_deg
let ugf_clamped_hz = ugf_hz

let pm_deg = pm_rest_deg
if pm_clamped_deg < pm_rest_deg
  let pm_deg = pm_clamped_deg
end
print v1_rest_mv v1_clamped_mv ugf_rest_hz ugf_clamped_hz
print pm_rest_deg pm_clamped_deg pm_deg
.endc
.end

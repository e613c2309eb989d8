Strix limiter knee reference loop phase margin

* supply and bias
vsupply vdd 0 {vdd}
x_bias vdd vss vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias
vss vss 0 0

* outputs at vmid, or apart by 0.9 VDD so that the limiter conducts
.param limiting=0
emid level 0 vmid 0 1
v_p v2p level {limiting*0.45*vdd}
v_n v2n level {-limiting*0.45*vdd}

* limiter, opened between the knee amplifier and the knee sink's gate
x_limiter vdd vss v2p v2n vmid pbias knee_error knee_gate strix_limiter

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
let pm_limiting_deg = -999
let ugf_rest_hz = -1
let ugf_limiting_hz = -1
let knee_rest_v = -1
let top_offset_mv = 0
save v(knee_error) v(knee_gate) i(v_probe) v(x_limiter.knee) v(x_limiter.top) v(vmid)

* at rest
op
let knee_rest_v = v(x_limiter.knee)
let top_offset_mv = 1000*(v(x_limiter.top) - v(vmid))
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

* limiting
alterparam limiting=1
alterparam vprobe=1
alterparam iprobe=0
reset
op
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
let pm_limiting_deg = pm_deg
let ugf_limiting_hz = ugf_hz

let pm_deg = pm_rest_deg
if pm_limiting_deg < pm_rest_deg
  let pm_deg = pm_limiting_deg
end
print knee_rest_v top_offset_mv ugf_rest_hz ugf_limiting_hz
print pm_rest_deg pm_limiting_deg pm_deg
.endc
.end

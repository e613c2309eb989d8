Strix clamp loop phase margin
.include benches/lib/int1_bench.sp

* input: 12 uA differential in a 0-bit cycle leaves 8 uA excess on each side
* side = 1 drives v1n low and engages its clamp pair; side = -1 engages the v1p pair.
.param side=1
i_p 0 vgp {8u + side*6u}
i_n 0 vgn {8u - side*6u}
v_q1a q1a 0 0
v_qb1a qb1a 0 {vdd}
v_q1b q1b 0 0
v_qb1b qb1b 0 {vdd}

* converting integrator, opened between each output and its clamp source terminal
xcore vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ v1p v1n clamp_v1p clamp_v1n vgp vgn cmfb1_top cmfb1_top target target
+ knee_error knee_error knee_ref strix_int1_core

* Tian probes, one on each side; a probe at zero drive is a plain wire
vprobe_n clamp_v1n v1n dc 0 ac 0
iprobe_n 0 v1n dc 0 ac 0
vprobe_p clamp_v1p v1p dc 0 ac 0
iprobe_p 0 v1p dc 0 ac 0

.control
set num_threads=1
let pm_deg = -999
let ugf_hz = -1
let crossings = 0
save v(v1p) v(v1n) v(clamp_v1p) v(clamp_v1n) v(vgp) v(vgn) i(vprobe_n) i(vprobe_p)

* v1n side engaged
op
let v1n_clamped = v(v1n)
let v1p_clamped = v(v1p)
let vgp_vgn_mv = 1000*(v(vgp) - v(vgn))
print v1n_clamped v1p_clamped vgp_vgn_mv
alter vprobe_n acmag = 1
ac dec 20 1m 100meg
alter vprobe_n acmag = 0
alter iprobe_n acmag = 1
ac dec 20 1m 100meg
let tv = -ac1.v(v1n)/ac1.v(clamp_v1n)
let loaded = -i(vprobe_n)
alter iprobe_n acmag = 0

* Tian's return ratio, positive at low frequency for negative feedback
let ti = (1 - loaded)/loaded
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let dc_deg = loop_deg[0]
print dc_gain_db dc_deg
* the loop integrates on C1, so its phase is near -90 degrees over the band
meas ac phase_1k_raw find loop_deg at=1e3
let turns = floor((phase_1k_raw + 270)/360)
.include benches/lib/loop_margin.sp
let pm_v1n_deg = pm_deg
let ugf_v1n_hz = ugf_hz
print ugf_v1n_hz crossings pm_v1n_deg
set pm_v1n = "$&pm_deg"

* loop gain for the datasheet
wrdata clamp_loop_gain.dat loop_db margin_deg

* v1p side engaged
alterparam side = -1
reset
op
let v1p_side_clamped = v(v1p)
print v1p_side_clamped
alter vprobe_p acmag = 1
ac dec 20 1m 100meg
alter vprobe_p acmag = 0
alter iprobe_p acmag = 1
ac dec 20 1m 100meg
let tv = -ac3.v(v1p)/ac3.v(clamp_v1p)
let loaded = -i(vprobe_p)
let ti = (1 - loaded)/loaded
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_deg = 180/pi*cph(loop)
meas ac phase_1k_raw find loop_deg at=1e3
let turns = floor((phase_1k_raw + 270)/360)
.include benches/lib/loop_margin.sp
let pm_v1p_deg = pm_deg
let ugf_v1p_hz = ugf_hz
print ugf_v1p_hz crossings pm_v1p_deg

* the worse side
let pm_deg = min($pm_v1n, pm_v1p_deg)
print pm_deg
.endc
.end

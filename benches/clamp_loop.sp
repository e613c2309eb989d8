Strix clamp loop phase margin
.include benches/lib/int1_bench.sp

* input: +12 uA differential in a 0-bit cycle leaves 8 uA excess on each side
i_p 0 vgp 14u
i_n 0 vgn 2u
v_q1a q1a 0 0
v_qb1a qb1a 0 {vdd}
v_q1b q1b 0 0
v_qb1b qb1b 0 {vdd}

* converting integrator, opened between v1n and the clamp's source terminal
xcore vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ v1p v1n v1p clamp_v1n vgp vgn cmfb1_top cmfb1_top target target
+ knee_error knee_error knee_ref strix_int1_core

* Tian probe
vprobe clamp_v1n v1n dc 0 ac 1
iprobe 0 v1n dc 0 ac 0

.control
set num_threads=1
let pm_deg = -999
let ugf_hz = -1
let crossings = 0
save v(v1p) v(v1n) v(clamp_v1n) v(vgp) v(vgn) i(vprobe)
op
let v1n_clamped = v(v1n)
let v1p_clamped = v(v1p)
let vgp_vgn_mv = 1000*(v(vgp) - v(vgn))
print v1n_clamped v1p_clamped vgp_vgn_mv

ac dec 20 1m 100meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1m 100meg

* Tian's return ratio, positive at low frequency for negative feedback
let tv = -ac1.v(v1n)/ac1.v(clamp_v1n)
let loaded = -i(vprobe)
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
print ugf_hz crossings pm_deg

* loop gain for the datasheet
wrdata clamp_loop_gain.dat loop_db margin_deg
.endc
.end

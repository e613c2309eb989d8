Strix input common-mode loop phase margin
.include benches/lib/int1_bench.sp

* input: I_cm = 8 uA, +4 uA differential balances DAC1 held at q = 1
i_p 0 vgp 10u
i_n 0 vgn 6u
v_q1a q1a 0 {vdd}
v_qb1a qb1a 0 0
v_q1b q1b 0 {vdd}
v_qb1b qb1b 0 0

* converting integrator, its input common-mode loop brought out
xcore vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ v1p v1n v1p v1n icmfb_p icmfb_n cmfb1_top cmfb1_top target target
+ knee_error knee_error knee_ref strix_int1_core

* Leak resistors across C1 give the integrator a DC point with v1 near zero and carry no common mode.
r_hold_p vgp v1n 100meg
r_hold_n vgn v1p 100meg

* Voltage injection in both input wires of the loop, driven together for common mode.
* The sense and the sink share this one-port, so the voltage ratio across the probe is the return ratio.
vprobe_p icmfb_p vgp dc 0 ac 1
vprobe_n icmfb_n vgn dc 0 ac 1

.control
set num_threads=1
let pm_deg = -999
let ugf_hz = -1
let crossings = 0
save v(vgp) v(vgn) v(icmfb_p) v(icmfb_n) v(vmid) v(v1p) v(v1n) i(vprobe_p) i(vprobe_n)
op
let cm_error_mv = 1000*((v(vgp) + v(vgn))/2 - v(vmid))
let sink_ua = -1e6*(i(vprobe_p) + i(vprobe_n))/2
print cm_error_mv sink_ua

ac dec 20 1m 100meg
let loop = -v(vgp)/v(icmfb_p)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let dc_deg = loop_deg[0]
print dc_gain_db dc_deg
let turns = floor((dc_deg + 225)/360)
.include benches/lib/loop_margin.sp
print ugf_hz crossings pm_deg
.endc
.end

input common-mode loop phase margin
.include benches/lib/sense_mirror.sp

* supply and bias
vsupply vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 1g
x_bias vdd vss iref vmid nbias ncas pbias pcas nbias_ref ndac2 strix_bias
vss vss 0 0

* input: I_cm = 8 uA, +4 uA differential balances DAC1 held at q = 1
i_p 0 vgp 10u
i_n 0 vgn 6u
x_mirror vgp vgn vss sense_mirror

* first integrator from its leaf blocks
x_ota1 vdd vss vgp vgn v1p v1n vmid nbias ncas pbias pcas strix_ota1
x_c1p vgp v1n sky130_fd_pr__cap_mim_m3_1 w=116 l=116
x_c1n vgn v1p sky130_fd_pr__cap_mim_m3_1 w=116 l=116
x_clamp vdd vss v1p v1n vgp vgn vmid nbias ncas pbias pcas strix_clamp
x_icmfb vdd vss icmfb_p icmfb_n vmid nbias ncas pbias pcas strix_icmfb

* Leak resistors across C1 give the integrator a DC point with v1 near zero and carry no common mode.
r_hold_p vgp v1n 100meg
r_hold_n vgn v1p 100meg

* Voltage injection in both input wires of the loop, driven together for common mode.
* The sense and the sink share this one-port, so the voltage ratio across the probe is the return ratio.
vprobe_p icmfb_p vgp dc 0 ac 1
vprobe_n icmfb_n vgn dc 0 ac 1

* DAC1 held at q = 1
vq q 0 {vdd}
vqb qb 0 0
x_dac0 vdd vss q qb vgp vgn nbias_ref ncas strix_dac
x_dac1 vdd vss q qb vgp vgn nbias_ref ncas strix_dac
x_dac2 vdd vss q qb vgp vgn nbias_ref ncas strix_dac
x_dac3 vdd vss q qb vgp vgn nbias_ref ncas strix_dac
x_dac4 vdd vss q qb vgp vgn nbias_ref ncas strix_dac
x_dac5 vdd vss q qb vgp vgn nbias_ref ncas strix_dac
x_dac6 vdd vss q qb vgp vgn nbias_ref ncas strix_dac
x_dac7 vdd vss q qb vgp vgn nbias_ref ncas strix_dac

* OTA2's input pair on v1p, v1n
x_ota2_load_p v1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
x_ota2_load_n v1n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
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
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
print ugf_hz pm_deg
.endc
.end

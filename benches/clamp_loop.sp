clamp loop phase margin
.include benches/lib/sense_mirror.sp

* supply and bias
vsupply vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 1g
x_bias vdd vss iref vmid nbias ncas pbias pcas nbias_ref ndac2 strix_bias
vss vss 0 0

* input: +12 uA differential in a 0-bit cycle leaves 8 uA excess on each side
i_p 0 vgp 14u
i_n 0 vgn 2u
x_mirror vgp vgn vss sense_mirror

* first integrator from its leaf blocks
x_ota1 vdd vss vgp vgn v1p v1n vmid nbias ncas pbias pcas strix_ota1
x_c1p vgp v1n sky130_fd_pr__cap_mim_m3_1 w=116 l=116
x_c1n vgn v1p sky130_fd_pr__cap_mim_m3_1 w=116 l=116
x_icmfb vdd vss vgp vgn vmid nbias ncas pbias pcas strix_icmfb
x_clamp vdd vss v1p clamp_v1n vgp vgn vmid nbias ncas pbias pcas strix_clamp

* Tian probe between OTA1's outn and the clamp's v1n port
vprobe clamp_v1n v1n dc 0 ac 1
iprobe 0 v1n dc 0 ac 0

* DAC1 held at q = 0
vq q 0 0
vqb qb 0 {vdd}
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
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
print ugf_hz pm_deg
.endc
.end

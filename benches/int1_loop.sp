* OTA1 differential loop through C1

.include benches/lib/sense_mirror.sp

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

* integrator built from its blocks as in strix_int1, broken at both ota outputs
xota vdd 0 vgp vgn out_p out_n vmid nbias ncas pbias pcas strix_ota1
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

* tian probe on each side, differential drive
* Each side has a series voltage source from the ota output to the loaded net and a
* current source into the ota output; the two runs switch one of them on.
.param vprobe=1 iprobe=0
v_probe_p v1p out_p dc 0 ac {vprobe}
v_probe_n v1n out_n dc 0 ac {vprobe} 180
i_probe_p 0 out_p dc 0 ac {iprobe}
i_probe_n 0 out_n dc 0 ac {iprobe} 180

.control
set num_threads=1
let pm_deg = -999
let ugf_hz = -1
let gain_10k_db = -999
let phase_10k_raw = -999
save v(out_p) v(v1p) i(v_probe_p)
op

* voltage injection
ac dec 20 1 1g
let tv = -v(out_p)/v(v1p)

* current injection
alterparam vprobe=0
alterparam iprobe=1
reset
ac dec 20 1 1g
let current_forward = -i(v_probe_p)
let ti = (1 - current_forward)/current_forward
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* the loop is negative where its phase at 10 kHz is near -90 degrees
meas ac gain_10k_db find loop_db at=1e4
meas ac phase_10k_raw find loop_deg at=1e4
meas ac ugf_hz when loop_db=0
meas ac phase_at_ugf find loop_deg at=ugf_hz

* wrap the phase so that the 10 kHz point sits near -90 degrees
let turns = floor((phase_10k_raw + 270)/360)
let pm_deg = 180 + phase_at_ugf - 360*turns
let phase_10k_deg = phase_10k_raw - 360*turns
print gain_10k_db phase_10k_deg pm_deg ugf_hz
.endc

.end

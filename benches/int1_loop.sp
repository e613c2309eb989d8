Strix first OTA differential loop through C1
.include benches/lib/int1_bench.sp

* input at the common mode, DAC1 split four and four
i_p 0 vgp {icm}
i_n 0 vgn {icm}
v_q1a q1a 0 {vdd}
v_qb1a qb1a 0 0
v_q1b q1b 0 0
v_qb1b qb1b 0 {vdd}

* converting integrator, opened between OTA1's outputs and C1's driven plates
xcore vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ c1_outp c1_outn v1p v1n vgp vgn cmfb1_top cmfb1_top target target
+ knee_error knee_error knee_ref strix_int1_core

* tian probe on each side, differential drive
* Each side has a series voltage source from the OTA output to C1's plate and a current
* source into the OTA output; the two runs switch one of them on.
.param vprobe=1 iprobe=0
v_probe_p c1_outp v1p dc 0 ac {vprobe}
v_probe_n c1_outn v1n dc 0 ac {vprobe} 180
i_probe_p 0 v1p dc 0 ac {iprobe}
i_probe_n 0 v1n dc 0 ac {iprobe} 180

.control
set num_threads=1
let pm_deg = -999
let ugf_hz = -1
let crossings = 0
let gain_10k_db = -999
let phase_10k_raw = -999
save v(v1p) v(v1n) v(vgp) v(vgn) v(c1_outp) i(v_probe_p)
op
print v(v1p) v(v1n) v(vgp) v(vgn)

* voltage injection
ac dec 20 1 1g
let tv = -v(v1p)/v(c1_outp)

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

* wrap the phase so that the 10 kHz point sits near -90 degrees
let turns = floor((phase_10k_raw + 270)/360)
let phase_10k_deg = phase_10k_raw - 360*turns
.include benches/lib/loop_margin.sp
print gain_10k_db phase_10k_deg ugf_hz crossings pm_deg
.endc

.end

Strix first OTA open-loop gain
.include benches/lib/int1_bench.sp

* input at the common mode, DAC1 split four and four
i_p 0 vgp {icm}
i_n 0 vgn {icm}
v_q1a q1a 0 {vdd}
v_qb1a qb1a 0 0
v_q1b q1b 0 0
v_qb1b qb1b 0 {vdd}

* converting integrator, every loop closed as in strix_int1
xcore vdd 0 vgp vgn v1p v1n rst vmid nbias ncas pbias pcas
+ v1p v1n v1p v1n vgp vgn cmfb1_top cmfb1_top target target
+ knee_error knee_error knee_ref strix_int1_core

* DC feedback, AC drive
* The 1 GH inductors close the DC loop around C1, and the 1 F couplings force the inputs,
* so at 1 Hz the outputs carry the OTA's open-loop gain with C1 as their load.
l_feed_p v1n vgp 1g
l_feed_n v1p vgn 1g
c_drive_p vgp drive_p 1
c_drive_n vgn drive_n 1
v_drive_p drive_p 0 dc 0 ac 0.5
v_drive_n drive_n 0 dc 0 ac 0.5 180

.control
set num_threads=1
let gain_db = -999
save v(v1p) v(v1n) v(vmid)
op
let out_cm_offset_mv = 1000*((v(v1p) + v(v1n))/2 - v(vmid))
print out_cm_offset_mv

ac dec 20 0.1 1g
let vout = v(v1p) - v(v1n)
meas ac gain_db find vdb(vout) at=1
print gain_db
.endc

.end

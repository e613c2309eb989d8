* OTA1 open-loop gain

* supply and bias
vsup vdd 0 {vdd}
v_ota vdd_ota 0 {vdd}
i_ref vdd iref 1u
r_ref vdd iref 1g
x_bias vdd 0 iref vmid nbias ncas pbias pcas nbias_ref ndac2 strix_bias

* ota under test
xdut vdd_ota 0 vgp vgn v1p v1n vmid nbias ncas pbias pcas strix_ota1

* dc feedback and ac drive
l_feed_p v1n vgp 1g
l_feed_n v1p vgn 1g
c_drive_p vgp drive_p 1
c_drive_n vgn drive_n 1
v_drive_p drive_p 0 dc 0 ac 0.5
v_drive_n drive_n 0 dc 0 ac 0.5 180

* integrating capacitors to the grounded virtual inputs
xc1_p v1p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15
xc1_n v1n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=15

* clamp on the outputs
xclamp vdd 0 v1p v1n vgp vgn vmid nbias ncas pbias pcas strix_clamp

* next stage input pair
* Stands in for the lvt pair of the second OTA: its gates and its two unit tails.
xnext_p vdd v1p next_source_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_n vdd v1n next_source_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnext_tail_p next_source_p nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnext_tail_n next_source_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(v1p) v(v1n) v(vdd) v_ota#branch @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
op
let gm_pair = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let cm_mv = 1000*(v(v1p) + v(v1n))/2

* one output side moves gm/2 per volt of differential input
let gm1_us = gm_pair/2*1e6
let out_cm_offset_mv = cm_mv - 500*v(vdd)
let idd_ota_ua = -v_ota#branch*1e6
print gm1_us out_cm_offset_mv idd_ota_ua

* a failed measure leaves the obviously failing default
let gain_db = -999
ac dec 20 0.1 1g
let vout = v(v1p) - v(v1n)
meas ac gain_db find vdb(vout) at=1
meas ac ugf_hz when vdb(vout)=0
print gain_db
.endc

.end

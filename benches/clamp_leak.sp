clamp leak at the linear swing limit

* supply and bias
vsupply vdd 0 {vdd}
x_bias vdd vss vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias
vss vss 0 0

* terminals at vmid and vmid +- 0.25 V through 1 kOhm
* The bench buffers vmid, since the bias generator's vmid drives gates only.
emid level 0 vmid 0 1
vhigh high level 0.25
vlow low level -0.25

* v1n low
rp1 high p1 1k
rn1 low n1 1k
vgp1 level gp1 0
vgn1 level gn1 0
rgp1 gp1 vgp1 1k
rgn1 gn1 vgn1 1k
xclamp1 vdd vss p1 n1 vgp1 vgn1 knee_ref nbias ncas pbias pcas knee1 knee1 strix_clamp

* v1p low
rp2 low p2 1k
rn2 high n2 1k
vgp2 level gp2 0
vgn2 level gn2 0
rgp2 gp2 vgp2 1k
rgn2 gn2 vgn2 1k
xclamp2 vdd vss p2 n2 vgp2 vgn2 knee_ref nbias ncas pbias pcas knee2 knee2 strix_clamp

.control
set num_threads=1
save i(vgp1) i(vgn1) i(vgp2) i(vgn2) vmid xclamp1.knee
op

* injection as a change of I_d, the difference of the two terminal currents
* Each source's branch current flows into the clamp's terminal, so the sinking side reads
* positive and the sourcing side negative.
let forward = 1e9 * abs(i(vgp1) - i(vgn1))
let swapped = 1e9 * abs(i(vgn2) - i(vgp2))
let i_na = max(forward, swapped)
let knee_drop_mv = 1000 * (v(vmid) - v(xclamp1.knee))
print forward swapped i_na knee_drop_mv
.endc
.end

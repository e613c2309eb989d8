ota2 output common-mode loop

* supply and bias
vdd vdd 0 {vdd}
x_bias vdd 0 vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* inputs about vmid, through the first integrator's output resistance
vfirst first 0 0
einp inp_source vmid first 0 1
einn inn_source vmid first 0 -1
rinp inp_source inp 1k
rinn inn_source inn 1k

* second integrator out of reset: OTA2 with C2
.include cells/strix_int2.spice
vrst rst 0 0
x_int2 vdd 0 inp inn v2p v2n rst vmid nbias ncas pbias pcas strix_int2

* load: DAC2 split two and two so the outputs rest balanced, comparator idle
vq q 0 {vdd}
vqb qb 0 0
x_dac2_0 vdd 0 q qb v2p v2n ndac2 ncas strix_dac
x_dac2_1 vdd 0 q qb v2p v2n ndac2 ncas strix_dac
x_dac2_2 vdd 0 qb q v2p v2n ndac2 ncas strix_dac
x_dac2_3 vdd 0 qb q v2p v2n ndac2 ncas strix_dac
vclk clk_source 0 0
rclk clk_source clk 50
x_comp vdd 0 clk v2p v2n q_comp qb_comp strix_comp

* test currents into the outputs
iinjp 0 v2p dc 0 ac 1
iinjn 0 v2n dc 0 ac 1

* output difference for the swing run, left open until then
vforce v2p force 0
rforce force v2n 1e15

* The common-mode sense sits on the output nets inside the cell, so the loop is read at the
* outputs: the differential drive sees the same node without the common-mode feedback,
* so T = Ycm / Ydm - 1 is the return ratio of the common-mode sink.
.control
set num_threads=1
save v2p v2n vmid

* common-mode drive
op
let cm_error_mv = ((v(v2p) + v(v2n)) / 2 - v(vmid)) * 1e3
print cm_error_mv
ac dec 20 1 1g

* differential drive
alter @iinjn[acphase] = 180
ac dec 20 1 1g

let y_cm = 1 / ac1.v(v2p)
let y_dm = 1 / ac2.v(v2p)
let loop = y_cm / y_dm - 1
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = 20 * log10(loop_mag[0])
let dc_real = real(loop[0])
let rout_dm_mohm = real(1 / y_dm[0]) / 1e6
print dc_gain_db dc_real rout_dm_mohm
meas ac ugf_hz when loop_mag = 1 fall = 1
meas ac phase_ugf find loop_phase when loop_mag = 1 fall = 1
if dc_real > 0
  let pm_deg = 180 + phase_ugf
  print ugf_hz pm_deg
end

* common mode with the outputs forced 0.6 V either side of vmid
* The first sweep holds the first state at zero, the second at the clamp's 0.56 V a side
* with the second state of the same sign, as when the limiter holds it after a step.
alter rforce = 1
dc vforce -1.2 1.2 0.1
let cm_rest = abs((v(v2p) + v(v2n)) / 2 - v(vmid)) * 1e3
let worst_rest = vecmax(cm_rest)
let rest_points = length(cm_rest)
set worst_rest = "$&worst_rest"
set rest_points = "$&rest_points"
alter vfirst dc = 0.56
dc vforce 0 1.2 0.1
let cm_clamped = abs((v(v2p) + v(v2n)) / 2 - v(vmid)) * 1e3
let worst_clamped = vecmax(cm_clamped)
let cm_swing_mv = 1e3
if length(cm_clamped) = 13 & $rest_points = 25
  let cm_swing_mv = $worst_rest
  if worst_clamped > cm_swing_mv
    let cm_swing_mv = worst_clamped
  end
end
print cm_swing_mv
.endc
.end

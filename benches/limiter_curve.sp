Strix limiter current against the second state

* supply and bias
vsupply vdd 0 {vdd}
x_bias vdd vss vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias
vss vss 0 0

* vmid buffered for the terminals, since the bias generator's vmid drives gates only
emid level 0 vmid 0 1

* outputs at vmid +- v/2 through 1 kOhm, v swept to 0.9 VDD
* Each meter's branch current is what the limiter drives out of its terminal into C2.
vsweep sweep 0 0
e_p p_source level sweep 0 {vdd/2}
e_n n_source level sweep 0 {-vdd/2}
r_p v2p p_meter 1k
r_n v2n n_meter 1k
v_p p_meter p_source 0
v_n n_meter n_source 0

x_limiter vdd vss v2p v2n vmid pbias knee knee strix_limiter

.control
set num_threads=1
save v(v2p) v(v2n) v_p#branch v_n#branch
dc vsweep -0.9 0.9 1m

* state and the per-side current in OTA2's convention
let state = v(v2p) - v(v2n)
let i_side = (v_p#branch - v_n#branch)/2
let points = length(state)
print points

* restoring wherever the current is above 1 pA
let wrong = (i_side*state gt 0) & (abs(i_side) gt 1e-12)
let restoring = 1 - vecmax(wrong)
let peak_i_side_ua = 1e6*vecmax(abs(i_side))
print restoring peak_i_side_ua

* failed measures keep their old value, so each starts from a sentinel
let pull = -i_side
let state_pos_1na = 99
let state_neg_1na = 99
let state_pos_100na = 99
let state_neg_100na = 99
let state_pos_1ua = 99
let state_neg_1ua = 99
let i_side_pos_12 = 99
let i_side_neg_12 = 99
meas dc state_pos_1na find state when pull=1e-9
meas dc state_neg_1na find state when pull=-1e-9
meas dc state_pos_100na find state when pull=1e-7
meas dc state_neg_100na find state when pull=-1e-7
meas dc state_pos_1ua find state when pull=1e-6
meas dc state_neg_1ua find state when pull=-1e-6
meas dc i_side_pos_12 find i_side when state=1.2
meas dc i_side_neg_12 find i_side when state=-1.2

if state_pos_1na < 9
  let knee_1na_pos_mv = 1000*state_pos_1na
  print knee_1na_pos_mv
end
if state_neg_1na < 9
  let knee_1na_neg_mv = 1000*state_neg_1na
  print knee_1na_neg_mv
end
if state_pos_100na < 9
  let knee_100na_pos_mv = 1000*state_pos_100na
  print knee_100na_pos_mv
end
if state_neg_100na < 9
  let knee_100na_neg_mv = 1000*state_neg_100na
  print knee_100na_neg_mv
end
if state_pos_1ua < 9
  let knee_1ua_pos_mv = 1000*state_pos_1ua
  print knee_1ua_pos_mv
end
if state_neg_1ua < 9
  let knee_1ua_neg_mv = 1000*state_neg_1ua
  print knee_1ua_neg_mv
end
if i_side_pos_12 < 9
  let i_side_at_1v2_pos_na = 1e9*i_side_pos_12
  print i_side_at_1v2_pos_na
end
if i_side_neg_12 < 9
  let i_side_at_1v2_neg_na = 1e9*i_side_neg_12
  print i_side_at_1v2_neg_na
end

* the curve as two columns, state in V and per-side current in A
setscale state
wrdata limiter_curve.dat i_side
.endc
.end

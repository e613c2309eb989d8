Strix clamp injection against the first state

* supply and bias
vsupply vdd 0 {vdd}
x_bias vdd vss vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias
vss vss 0 0

* vmid buffered for the terminals, since the bias generator's vmid drives gates only
emid level 0 vmid 0 1

* source terminals at vmid +- v/2 through 1 kOhm
vsweep sweep 0 0
e_p p_source level sweep 0 0.5
e_n n_source level sweep 0 -0.5
r_p p_source v1p 1k
r_n n_source v1n 1k

* input terminals at vmid through 1 kOhm
* Each meter's branch current is what the clamp drives out of its terminal into the virtual ground.
r_gp vgp gp_meter 1k
r_gn vgn gn_meter 1k
v_gp gp_meter level 0
v_gn gn_meter level 0

xclamp vdd vss v1p v1n vgp vgn knee_ref nbias ncas pbias pcas knee knee strix_clamp

.control
set num_threads=1
save v(v1p) v(v1n) v_gp#branch v_gn#branch v(vmid) v(knee_ref)

* the overload detectors' threshold on the first state, twice knee_ref's drop below vmid
op
let release_mv = 2000*(v(vmid) - v(knee_ref))
print release_mv

dc vsweep -1.4 1.4 2m

* state and injection as a change of I_d
let state = v(v1p) - v(v1n)
let injection = v_gp#branch - v_gn#branch
let points = length(state)
print points

* restoring wherever the injection is above 1 pA
let wrong = (injection*state gt 0) & (abs(injection) gt 1e-12)
let restoring = 1 - vecmax(wrong)
let peak_injection_ua = 1e6*vecmax(abs(injection))
print restoring peak_injection_ua

* failed measures keep their old value, so each starts from a sentinel
let pull = -injection
let state_pos_1na = 99
let state_neg_1na = 99
let state_pos_1ua = 99
let state_neg_1ua = 99
let state_pos_8ua = 99
let state_neg_8ua = 99
let injection_pos_l = 99
let injection_neg_l = 99
meas dc state_pos_1na find state when pull=1e-9
meas dc state_neg_1na find state when pull=-1e-9
meas dc state_pos_1ua find state when pull=1e-6
meas dc state_neg_1ua find state when pull=-1e-6
meas dc state_pos_8ua find state when pull=8e-6
meas dc state_neg_8ua find state when pull=-8e-6
meas dc injection_pos_l find injection when state=0.5
meas dc injection_neg_l find injection when state=-0.5

if state_pos_1na < 9
  let knee_1na_pos_mv = 1000*state_pos_1na
  print knee_1na_pos_mv
end
if state_neg_1na < 9
  let knee_1na_neg_mv = 1000*state_neg_1na
  print knee_1na_neg_mv
end
if state_pos_1ua < 9
  let knee_1ua_pos_mv = 1000*state_pos_1ua
  print knee_1ua_pos_mv
end
if state_neg_1ua < 9
  let knee_1ua_neg_mv = 1000*state_neg_1ua
  print knee_1ua_neg_mv
end
if state_pos_8ua < 9
  let knee_8ua_pos_mv = 1000*state_pos_8ua
  print knee_8ua_pos_mv
end
if state_neg_8ua < 9
  let knee_8ua_neg_mv = 1000*state_neg_8ua
  print knee_8ua_neg_mv
end
if injection_pos_l < 9
  let injection_at_l_pos_na = 1e9*injection_pos_l
  print injection_at_l_pos_na
end
if injection_neg_l < 9
  let injection_at_l_neg_na = 1e9*injection_neg_l
  print injection_at_l_neg_na
end

* the curve as two columns, state in V and injection in A
setscale state
wrdata clamp_curve.dat injection
.endc
.end

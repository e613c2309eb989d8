Strix loop coefficients
.include cells/strix_int1.spice
.include cells/strix_int2.spice
.include benches/lib/sense_mirror.sp
.include benches/lib/reference.sp

.param tclk=976.5625n
.param icm=8u
.param trelease=2u
.param vhalf=72.5m
.csparam tclk={tclk}
.csparam trelease={trelease}
.csparam supply={vdd}

vsup vdd 0 {vdd}

* integrator reset through 50 Ohm
v_rst rst_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
r_rst_unit rst_source rst_unit 50
r_rst_state rst_source rst_state 50

* idle comparator clock
v_clk_idle clk_idle_source 0 0

* first state unit: bias
x_ref_unit iref_unit vdd reference_source
x_bias_unit vdd 0 vmid_unit nbias_unit ncas_unit pbias_unit pcas_unit ndac2_unit knee_ref_unit strix_bias

* first state unit: zero input from the sense mirror
i_p_unit 0 vgp_unit {icm}
i_n_unit 0 vgn_unit {icm}
x_mirror_unit vgp_unit vgn_unit 0 sense_mirror

* first state unit: bit driven from the rails through 1 kOhm
* q and qb are both low in reset, so each DAC cell splits its current and none of it
* crosses the reset switches, whose drop would otherwise leave the first state up to
* four units from zero at ss. From release q is 0 for 1.5 periods, 1 for three and 0 for
* three, so the first state swings evenly about zero and each two-period window sits half
* a period from a switch.
v_q_unit q_unit_source 0 pwl(0 0 {trelease+1.5*tclk} 0 {trelease+1.5*tclk+1n} {vdd} {trelease+4.5*tclk} {vdd} {trelease+4.5*tclk+1n} 0)
v_qb_unit qb_unit_source 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd} {trelease+1.5*tclk} {vdd} {trelease+1.5*tclk+1n} 0 {trelease+4.5*tclk} 0 {trelease+4.5*tclk+1n} {vdd})
r_q_unit q_unit_source q_unit 1k
r_qb_unit qb_unit_source qb_unit 1k

* first state unit: modulator with the bit from the bench
x_int1_unit vdd 0 vgp_unit vgn_unit v1p_unit v1n_unit rst_unit vmid_unit nbias_unit ncas_unit pbias_unit pcas_unit knee_ref_unit strix_int1
x_int2_unit vdd 0 v1p_unit v1n_unit v2p_unit v2n_unit rst_unit vmid_unit nbias_unit ncas_unit pbias_unit pcas_unit strix_int2
r_clk_unit clk_idle_source clk_unit 50
x_comp_unit vdd 0 clk_unit v2p_unit v2n_unit q_comp_unit qb_comp_unit strix_comp
x_dac1_unit vdd 0 iref_unit ncas_unit q_unit qb_unit q_unit qb_unit vgp_unit vgn_unit strix_dac1
x_dac2_unit_0 vdd 0 q_unit qb_unit v2p_unit v2n_unit ndac2_unit ncas_unit strix_dac
x_dac2_unit_1 vdd 0 q_unit qb_unit v2p_unit v2n_unit ndac2_unit ncas_unit strix_dac
x_dac2_unit_2 vdd 0 q_unit qb_unit v2p_unit v2n_unit ndac2_unit ncas_unit strix_dac
x_dac2_unit_3 vdd 0 q_unit qb_unit v2p_unit v2n_unit ndac2_unit ncas_unit strix_dac
c_wire_q_unit q_unit 0 20f
c_wire_qb_unit qb_unit 0 20f
c_wire_v1p_unit v1p_unit 0 10f
c_wire_v1n_unit v1n_unit 0 10f
c_wire_v2p_unit v2p_unit 0 10f
c_wire_v2n_unit v2n_unit 0 10f

* second state: bias
x_bias_state vdd 0 vmid_state nbias_state ncas_state pbias_state pcas_state ndac2_state knee_ref_state strix_bias

* second state: first state held at +-half a unit about vmid
* The second pass sets both sources to a quarter of the measured unit per side.
v_state_up state_up vmid_state dc {vhalf/2}
v_state_down vmid_state state_down dc {vhalf/2}

* second state: bits from the rails through 1 kOhm, both low in reset as for the first state
v_set set_source 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
r_q_one set_source q_one 1k
r_qb_one qb_one 0 1k
r_q_zero q_zero 0 1k
r_qb_zero set_source qb_zero 1k

* second state: plus half a unit, q = 1
r_in_p_p1 state_up in_p_p1 1k
r_in_n_p1 state_down in_n_p1 1k
x_int2_p1 vdd 0 in_p_p1 in_n_p1 v2p_p1 v2n_p1 rst_state vmid_state nbias_state ncas_state pbias_state pcas_state strix_int2
x_dac2_p1_0 vdd 0 q_one qb_one v2p_p1 v2n_p1 ndac2_state ncas_state strix_dac
x_dac2_p1_1 vdd 0 q_one qb_one v2p_p1 v2n_p1 ndac2_state ncas_state strix_dac
x_dac2_p1_2 vdd 0 q_one qb_one v2p_p1 v2n_p1 ndac2_state ncas_state strix_dac
x_dac2_p1_3 vdd 0 q_one qb_one v2p_p1 v2n_p1 ndac2_state ncas_state strix_dac
r_clk_p1 clk_idle_source clk_p1 50
x_comp_p1 vdd 0 clk_p1 v2p_p1 v2n_p1 q_comp_p1 qb_comp_p1 strix_comp
c_wire_v2p_p1 v2p_p1 0 10f
c_wire_v2n_p1 v2n_p1 0 10f

* second state: plus half a unit, q = 0
r_in_p_p0 state_up in_p_p0 1k
r_in_n_p0 state_down in_n_p0 1k
x_int2_p0 vdd 0 in_p_p0 in_n_p0 v2p_p0 v2n_p0 rst_state vmid_state nbias_state ncas_state pbias_state pcas_state strix_int2
x_dac2_p0_0 vdd 0 q_zero qb_zero v2p_p0 v2n_p0 ndac2_state ncas_state strix_dac
x_dac2_p0_1 vdd 0 q_zero qb_zero v2p_p0 v2n_p0 ndac2_state ncas_state strix_dac
x_dac2_p0_2 vdd 0 q_zero qb_zero v2p_p0 v2n_p0 ndac2_state ncas_state strix_dac
x_dac2_p0_3 vdd 0 q_zero qb_zero v2p_p0 v2n_p0 ndac2_state ncas_state strix_dac
r_clk_p0 clk_idle_source clk_p0 50
x_comp_p0 vdd 0 clk_p0 v2p_p0 v2n_p0 q_comp_p0 qb_comp_p0 strix_comp
c_wire_v2p_p0 v2p_p0 0 10f
c_wire_v2n_p0 v2n_p0 0 10f

* second state: minus half a unit, q = 1
r_in_p_m1 state_down in_p_m1 1k
r_in_n_m1 state_up in_n_m1 1k
x_int2_m1 vdd 0 in_p_m1 in_n_m1 v2p_m1 v2n_m1 rst_state vmid_state nbias_state ncas_state pbias_state pcas_state strix_int2
x_dac2_m1_0 vdd 0 q_one qb_one v2p_m1 v2n_m1 ndac2_state ncas_state strix_dac
x_dac2_m1_1 vdd 0 q_one qb_one v2p_m1 v2n_m1 ndac2_state ncas_state strix_dac
x_dac2_m1_2 vdd 0 q_one qb_one v2p_m1 v2n_m1 ndac2_state ncas_state strix_dac
x_dac2_m1_3 vdd 0 q_one qb_one v2p_m1 v2n_m1 ndac2_state ncas_state strix_dac
r_clk_m1 clk_idle_source clk_m1 50
x_comp_m1 vdd 0 clk_m1 v2p_m1 v2n_m1 q_comp_m1 qb_comp_m1 strix_comp
c_wire_v2p_m1 v2p_m1 0 10f
c_wire_v2n_m1 v2n_m1 0 10f

* second state: minus half a unit, q = 0
r_in_p_m0 state_down in_p_m0 1k
r_in_n_m0 state_up in_n_m0 1k
x_int2_m0 vdd 0 in_p_m0 in_n_m0 v2p_m0 v2n_m0 rst_state vmid_state nbias_state ncas_state pbias_state pcas_state strix_int2
x_dac2_m0_0 vdd 0 q_zero qb_zero v2p_m0 v2n_m0 ndac2_state ncas_state strix_dac
x_dac2_m0_1 vdd 0 q_zero qb_zero v2p_m0 v2n_m0 ndac2_state ncas_state strix_dac
x_dac2_m0_2 vdd 0 q_zero qb_zero v2p_m0 v2n_m0 ndac2_state ncas_state strix_dac
x_dac2_m0_3 vdd 0 q_zero qb_zero v2p_m0 v2n_m0 ndac2_state ncas_state strix_dac
r_clk_m0 clk_idle_source clk_m0 50
x_comp_m0 vdd 0 clk_m0 v2p_m0 v2n_m0 q_comp_m0 qb_comp_m0 strix_comp
c_wire_v2p_m0 v2p_m0 0 10f
c_wire_v2n_m0 v2n_m0 0 10f

* loop delay: bias
x_ref_delay iref_delay vdd reference_source
x_bias_delay vdd 0 vmid_delay nbias_delay ncas_delay pbias_delay pcas_delay ndac2_delay knee_ref_delay strix_bias

* loop delay: clock and reset through 50 Ohm with 1 ns edges
v_clk clk_source 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-1n} {tclk})
r_clk clk_source clk_delay 50
v_rst_n rst_n_source 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
r_rst_n rst_n_source rst_n_delay 50

* loop delay: zero input from the sense mirror
i_p_delay 0 vgp_delay {icm}
i_n_delay 0 vgn_delay {icm}
x_mirror_delay vgp_delay vgn_delay 0 sense_mirror

* loop delay: comparator input of 10 mV, its sign turned at each falling clock edge
* The input stands in for the second state, through 10 kOhm onto C2, so every rising
* edge flips the bit.
v_decide_p decide_p_source 0 pulse({vdd/2-5m} {vdd/2+5m} {10n+tclk/2} 1n 1n {tclk-1n} {2*tclk})
v_decide_n decide_n_source 0 pulse({vdd/2+5m} {vdd/2-5m} {10n+tclk/2} 1n 1n {tclk-1n} {2*tclk})
r_decide_p decide_p_source decide_p 10k
r_decide_n decide_n_source decide_n 10k
c_decide_p decide_p 0 5p
c_decide_n decide_n 0 5p

* loop delay: modulator with DAC1 current sensed at the virtual grounds
x_int1_delay vdd 0 vgp_delay vgn_delay v1p_delay v1n_delay rst_delay vmid_delay nbias_delay ncas_delay pbias_delay pcas_delay knee_ref_delay strix_int1
x_int2_delay vdd 0 v1p_delay v1n_delay v2p_delay v2n_delay rst_delay vmid_delay nbias_delay ncas_delay pbias_delay pcas_delay strix_int2
x_comp_delay vdd 0 clk_delay decide_p decide_n q_delay qb_delay strix_comp
v_sense_p vgp_delay dac1p_delay 0
v_sense_n vgn_delay dac1n_delay 0
x_dac1_delay vdd 0 iref_delay ncas_delay q_delay qb_delay q_delay qb_delay dac1p_delay dac1n_delay strix_dac1
x_dac2_delay_0 vdd 0 q_delay qb_delay v2p_delay v2n_delay ndac2_delay ncas_delay strix_dac
x_dac2_delay_1 vdd 0 q_delay qb_delay v2p_delay v2n_delay ndac2_delay ncas_delay strix_dac
x_dac2_delay_2 vdd 0 q_delay qb_delay v2p_delay v2n_delay ndac2_delay ncas_delay strix_dac
x_dac2_delay_3 vdd 0 q_delay qb_delay v2p_delay v2n_delay ndac2_delay ncas_delay strix_dac
x_logic_delay vdd 0 clk_delay rst_n_delay q_delay bs_delay rst_delay strix_logic
c_wire_q_delay q_delay 0 20f
c_wire_qb_delay qb_delay 0 20f
c_wire_rst_delay rst_delay 0 15f
c_wire_v1p_delay v1p_delay 0 10f
c_wire_v1n_delay v1n_delay 0 10f
c_wire_v2p_delay v2p_delay 0 10f
c_wire_v2n_delay v2n_delay 0 10f

* solver
* Gear integration, because the trapezoidal rule rings in the current of the sense sources.
* The tighter tolerances put the delay within 0.05 ns of a run at 0.1 ns steps; at the
* defaults it moved by up to 0.8 ns with the order of the netlist.
.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1

* figures stay unset until every measure behind them has run
let u1_volt = 0
let slope_unit_zero = 0
let slope_unit_one = 0
let slope_p1 = 0
let slope_p0 = 0
let slope_m1 = 0
let slope_m0 = 0
let delay_first = 0
let delay_second = 0
let charge_first = 0
let charge_second = 0
let step_first = 0
let step_second = 0
let level_one = 0
let level_zero = 0

* first pass: first state unit and loop delay
save v(v1p_unit) v(v1n_unit) v(clk_delay) i(v_sense_p) i(v_sense_n)
let t_stop = trelease + 7.25*tclk
tran 1n $&t_stop 0 2n

* slopes of the first state with q = 1 and q = 0, two periods each
let t_one_from = trelease + 2*tclk
let t_one_to = trelease + 4*tclk
let t_zero_from = trelease + 5*tclk
let t_zero_to = trelease + 7*tclk
let state_unit = v(v1p_unit) - v(v1n_unit)
meas tran v1_one_from find state_unit at=$&t_one_from
meas tran v1_one_to find state_unit at=$&t_one_to
meas tran v1_zero_from find state_unit at=$&t_zero_from
meas tran v1_zero_to find state_unit at=$&t_zero_to
let slope_unit_one = (v1_one_to - v1_one_from) / (2*tclk)
let slope_unit_zero = (v1_zero_to - v1_zero_from) / (2*tclk)
let u1_volt = (slope_unit_zero - slope_unit_one) / 2 * tclk

* delay at two rising clock edges, one for each direction of the bit
* The switch gates kick the sensed current by several uA for a fraction of a ns, so the
* charge over 100 ns also gives the time of an ideal step with the same charge.
let clk_half = supply / 2
let t_edge_from = trelease + 3*tclk
meas tran t_edge_first when v(clk_delay)=$&clk_half rise=1 from=$&t_edge_from
let t_before = t_edge_first - 20n
let t_after = t_edge_first + 300n
let t_window = t_edge_first + 100n
meas tran i_first_before find i(v_sense_p) at=$&t_before
meas tran i_first_after find i(v_sense_p) at=$&t_after
meas tran n_first_before find i(v_sense_n) at=$&t_before
meas tran n_first_after find i(v_sense_n) at=$&t_after
let level_one = i_first_before - n_first_before
let level_zero = n_first_after - i_first_after
meas tran q_first integ i(v_sense_p) from=$&t_edge_first to=$&t_window
let step_first = i_first_after - i_first_before
let i_first_mid = (i_first_before + i_first_after) / 2
meas tran t_dac_first when i(v_sense_p)=$&i_first_mid cross=1 from=$&t_edge_first
let delay_first = t_dac_first - t_edge_first
let charge_first = (i_first_after*100n - q_first) / step_first

let t_edge_next = t_edge_first + tclk/2
meas tran t_edge_second when v(clk_delay)=$&clk_half rise=1 from=$&t_edge_next
let t_before = t_edge_second - 20n
let t_after = t_edge_second + 300n
let t_window = t_edge_second + 100n
meas tran i_second_before find i(v_sense_p) at=$&t_before
meas tran i_second_after find i(v_sense_p) at=$&t_after
meas tran q_second integ i(v_sense_p) from=$&t_edge_second to=$&t_window
let step_second = i_second_after - i_second_before
let i_second_mid = (i_second_before + i_second_after) / 2
meas tran t_dac_second when i(v_sense_p)=$&i_second_mid cross=1 from=$&t_edge_second
let delay_second = t_dac_second - t_edge_second
let charge_second = (i_second_after*100n - q_second) / step_second

* second pass: first state held at plus and minus half the measured unit
if u1_volt > 1m
  let quarter = u1_volt / 4
  alter v_state_up dc = $&quarter
  alter v_state_down dc = $&quarter
  save v(v2p_p1) v(v2n_p1) v(v2p_p0) v(v2n_p0) v(v2p_m1) v(v2n_m1) v(v2p_m0) v(v2n_m0)
  let t_stop = trelease + 2.75*tclk
  tran 1n $&t_stop 0 2n

  let t_state_from = trelease + 0.5*tclk
  let t_state_to = trelease + 2.5*tclk
  let state_p1 = v(v2p_p1) - v(v2n_p1)
  let state_p0 = v(v2p_p0) - v(v2n_p0)
  let state_m1 = v(v2p_m1) - v(v2n_m1)
  let state_m0 = v(v2p_m0) - v(v2n_m0)
  meas tran p1_from find state_p1 at=$&t_state_from
  meas tran p1_to find state_p1 at=$&t_state_to
  meas tran p0_from find state_p0 at=$&t_state_from
  meas tran p0_to find state_p0 at=$&t_state_to
  meas tran m1_from find state_m1 at=$&t_state_from
  meas tran m1_to find state_m1 at=$&t_state_to
  meas tran m0_from find state_m0 at=$&t_state_from
  meas tran m0_to find state_m0 at=$&t_state_to
  let slope_p1 = (p1_to - p1_from) / (2*tclk)
  let slope_p0 = (p0_to - p0_from) / (2*tclk)
  let slope_m1 = (m1_to - m1_from) / (2*tclk)
  let slope_m0 = (m0_to - m0_from) / (2*tclk)
end

* coefficients
* With the first state at plus half a unit the q = 0 slope is k2/2 + k3 and the q = 1 slope
* k2/2 - k3, so all six slopes have a known sign while k3 is above k2/2. A slope under
* 1 mV per period counts as zero.
let floor = 1m / tclk
let signs_unit = (slope_unit_zero gt floor) & (slope_unit_one lt -floor)
let signs_state = (slope_p0 gt floor) & (slope_m0 gt floor) & (slope_p1 lt -floor) & (slope_m1 lt -floor)
let k2_term = (slope_p1 + slope_p0 - slope_m1 - slope_m0) / 2 * tclk
let k3_term = (slope_p0 + slope_m0 - slope_p1 - slope_m1) / 4 * tclk
if signs_unit & signs_state
  let u1_mv = u1_volt * 1000
  let k2_term_mv = k2_term * 1000
  let k3_term_mv = k3_term * 1000
  let k1 = 1
  let k2 = 1
  let k3 = k3_term / k2_term
  let k3_ratio = k3 / (k1 * k2)
  echo "u1_mv = $&u1_mv"
  echo "k2_term_mv = $&k2_term_mv"
  echo "k3_term_mv = $&k3_term_mv"
  echo "k1 = $&k1"
  echo "k2 = $&k2"
  echo "k3 = $&k3"
  echo "k3_ratio = $&k3_ratio"
else
  echo "loop_coeff: a slope is missing, zero or of the wrong sign; no coefficient printed"
end

* excess delay, the mean over both directions of the bit
* Each edge must move the full DAC1 current one way and then the other, within half a period.
let steps_full = (abs(step_first) gt 3u) & (abs(step_second) gt 3u) & (step_first * step_second lt 0)
let delays_valid = (delay_first gt 0) & (delay_first lt tclk/2) & (delay_second gt 0) & (delay_second lt tclk/2)
* The drawn DAC1's switch charge can outweigh the old level's tail, so a charge-equivalent
* delay may fall below zero; the model takes it with its sign.
let charges_valid = (abs(charge_first) lt 100n) & (abs(charge_second) lt 100n)
if steps_full & delays_valid & charges_valid
  let delay_ns = (delay_first + delay_second) / 2 * 1e9
  let delay_fraction = delay_ns * 1n / tclk
  let delay_charge_ns = (charge_first + charge_second) / 2 * 1e9
  echo "delay_ns = $&delay_ns"
  echo "delay_fraction = $&delay_fraction"
  echo "delay_charge_ns = $&delay_charge_ns"

  * each direction alone, for the model: the first edge takes q from 1 to 0
  let delay_down_ns = charge_first * 1e9
  let delay_up_ns = charge_second * 1e9
  echo "delay_down_ns = $&delay_down_ns"
  echo "delay_up_ns = $&delay_up_ns"
else
  echo "loop_coeff: the bit did not move DAC1 fully on both edges; no delay printed"
end

* DAC1's differential level on each side of the first edge
if steps_full & (level_one gt 3u) & (level_zero gt 3u)
  let dac_one_ua = level_one * 1e6
  let dac_zero_ua = level_zero * 1e6
  echo "dac_one_ua = $&dac_one_ua"
  echo "dac_zero_ua = $&dac_zero_ua"
else
  echo "loop_coeff: DAC1 did not steer fully to each side; no level printed"
end
.endc

.end

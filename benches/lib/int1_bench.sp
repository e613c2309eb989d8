* First-integrator bench set-up
.include cells/strix_int1.spice
.include cells/strix_int2.spice
.include benches/lib/sense_mirror.sp
.include benches/lib/reference.sp

.param icm=8u

* supply and bias
vsup vdd 0 {vdd}
v_ref ref_supply 0 {vdd}
x_ref iref ref_supply reference_source
x_bias vdd 0 vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* sense mirror on the virtual grounds
x_mirror vgp vgn 0 sense_mirror

* both integrators out of reset
v_rst rst 0 0

* DAC1 in two halves, each steered by the bench through its own q and qb
x_dac1 vdd 0 iref ncas q1a qb1a q1b qb1b vgp vgn strix_dac1

* second integrator as the load
* DAC2 is split two and two and a resistor across C2 holds its DC point, so v2 rests near
* vmid while OTA2's input pair loads v1p and v1n as it does when converting.
x_int2 vdd 0 v1p v1n v2p v2n rst vmid nbias ncas pbias pcas strix_int2
r_hold2 v2p v2n 10meg
v_q2 q2 0 {vdd}
v_qb2 qb2 0 0
x_dac2_0 vdd 0 q2 qb2 v2p v2n ndac2 ncas strix_dac
x_dac2_1 vdd 0 q2 qb2 v2p v2n ndac2 ncas strix_dac
x_dac2_2 vdd 0 qb2 q2 v2p v2n ndac2 ncas strix_dac
x_dac2_3 vdd 0 qb2 q2 v2p v2n ndac2 ncas strix_dac
v_clk clk_source 0 0
r_clk clk_source clk 50
x_comp vdd 0 clk v2p v2n q_comp qb_comp strix_comp

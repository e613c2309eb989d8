* Strix modulator
.subckt strix_top vdd vss iin_p iin_n iref clk rst_n bs

* bias
x_bias vdd vss vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* integrators
x_int1 vdd vss iin_p iin_n v1p v1n rst vmid nbias ncas pbias pcas knee_ref strix_int1
x_int2 vdd vss v1p v1n v2p v2n rst2 vmid nbias ncas pbias pcas strix_int2

* quantiser
x_comp vdd vss clk v2p v2n q qb strix_comp

* overload release: while the first state is past VDD/3, the second is reset and the bit forced
x_overload vdd vss clk v1p v1n knee_ref q qb rst q_dac qb_dac rst2 strix_overload

* DAC1, eight 0.5 uA units mirrored from iref, both halves on the one bit
x_dac1 vdd vss iref ncas q_dac qb_dac q_dac qb_dac iin_p iin_n strix_dac1

* DAC2, four cells from the constant-gm core
x_dac2_0 vdd vss q_dac qb_dac v2p v2n ndac2 ncas strix_dac
x_dac2_1 vdd vss q_dac qb_dac v2p v2n ndac2 ncas strix_dac
x_dac2_2 vdd vss q_dac qb_dac v2p v2n ndac2 ncas strix_dac
x_dac2_3 vdd vss q_dac qb_dac v2p v2n ndac2 ncas strix_dac

* retiming and reset
x_logic vdd vss clk rst_n q_dac bs rst strix_logic

* estimated wire loads
Cw_q q vss 5f
Cw_qb qb vss 5f
Cw_q_dac q_dac vss 20f
Cw_qb_dac qb_dac vss 20f
Cw_rst rst vss 15f
Cw_rst2 rst2 vss 5f
Cw_v1p v1p vss 10f
Cw_v1n v1n vss 10f
Cw_v2p v2p vss 10f
Cw_v2n v2n vss 10f
.ends strix_top

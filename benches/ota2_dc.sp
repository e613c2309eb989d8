ota2 dc transfer

* supply and bias
vdd vdd 0 {vdd}
x_bias vdd 0 vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* differential input around vmid, through the first integrator's output resistance
vsweep sweep 0 0
einp inp_source vmid sweep 0 1
einn inn_source vmid sweep 0 -1
rinp inp_source inp 1k
rinn inn_source inn 1k

* own supply, so its current reads alone
vdd_ota vdd_ota 0 {vdd}
x_dut vdd_ota 0 inp inn v2p v2n vmid nbias ncas pbias pcas strix_ota2

* outputs held at VDD/2, with C2, DAC2 and the comparator as load
vop v2p 0 {vdd/2}
von v2n 0 {vdd/2}
c2p v2p 0 5p
c2n v2n 0 5p
vq q 0 {vdd}
vqb qb 0 0
x_dac2_0 vdd 0 q qb v2p v2n ndac2 ncas strix_dac
x_dac2_1 vdd 0 q qb v2p v2n ndac2 ncas strix_dac
x_dac2_2 vdd 0 qb q v2p v2n ndac2 ncas strix_dac
x_dac2_3 vdd 0 qb q v2p v2n ndac2 ncas strix_dac
vclk clk_source 0 0
rclk clk_source clk 50
x_comp vdd 0 clk v2p v2n q_comp qb_comp strix_comp

.control
set num_threads=1
save vop#branch von#branch vdd_ota#branch

* supply current with the outputs at VDD/2
op
let idd_ua = -vdd_ota#branch * 1e6
print idd_ua

* sweep v1 to 0.3 V per side
dc vsweep -0.3 0.3 0.01

* per-side current and its slope against the differential input
let i_side = (vop#branch - von#branch) / 2
let gm = deriv(i_side) / 2
let n = length(gm)
if n = 61
  let gm_us = gm[30] * 1e6
  let ratio_high = gm[55] / gm[30]
  let ratio_low = gm[5] / gm[30]
  let gm_ratio = ratio_high
  if ratio_low < ratio_high
    let gm_ratio = ratio_low
  end
  let i_side_peak_ua = i_side[60] * 1e6 - i_side[30] * 1e6
  print gm_us gm_ratio ratio_high ratio_low i_side_peak_ua
end

* the whole curve, per side against v1 per side, for the model
wrdata ota2_curve.dat i_side
.endc
.end

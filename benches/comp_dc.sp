comparator offset, hysteresis, delay against overdrive and supply current

* supplies and bias
vdd vdd 0 {vdd}
vdd_comp vdd_comp 0 {vdd}
x_bias vdd 0 vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* differential input around VDD/2: a ramp to +-25 mV and back, then +-1 mV steps that
* alternate every cycle from cycle 210 to time the latch
* The ramp slows to 0.11 mV a cycle within +-5 mV, so that offset and hysteresis resolve
* the second pass's 0.1 mV steps.
vdiff vd 0 pwl(0n -25m 2000n -25m 8000n -5m 96000n 5m 102000n 25m 108000n 5m 196000n -5m 202000n -25m
+ 203000n -1m 204833.9844n -1m 
+ 204834.9844n 1m 205810.5469n 1m 205811.5469n -1m 206787.1094n -1m 206788.1094n 1m 
+ 207763.6719n 1m 207764.6719n -1m 208740.2344n -1m 208741.2344n 1m 209716.7969n 1m 
+ 209717.7969n -1m 210693.3594n -1m 210694.3594n 1m 211669.9219n 1m 211670.9219n -1m 
+ 212646.4844n -1m 212647.4844n 1m 213623.0469n 1m 213624.0469n -1m 214599.6094n -1m 
+ 214600.6094n 1m 215576.1719n 1m 215577.1719n -1m)

* The second pass alternates the input's sign every cycle about the threshold that the
* first pass measures, past it by 10 mV for eight decisions, then 1 mV and 0.1 mV for four.
vgate gate 0 dc 1
vtrim trim 0 dc 0
vhalf half 0 dc 0
vsign sign 0 pwl(0n 1 733.4219n 1 734.4219n -1 1709.9844n -1 1710.9844n 1 2686.5469n 1 2687.5469n -1
+ 3663.1094n -1 3664.1094n 1 4639.6719n 1 4640.6719n -1 5616.2344n -1 5617.2344n 1 6592.7969n 1
+ 6593.7969n -1 7569.3594n -1 7570.3594n 1 8545.9219n 1 8546.9219n -1 9522.4844n -1 9523.4844n 1
+ 10499.0469n 1 10500.0469n -1 11475.6094n -1 11476.6094n 1 12452.1719n 1 12453.1719n -1
+ 13428.7344n -1 13429.7344n 1 14405.2969n 1 14406.2969n -1 15381.8594n -1 15382.8594n 1)
voverdrive overdrive 0 pwl(0n 10m 8545.9219n 10m 8546.9219n 1m 12452.1719n 1m 12453.1719n 0.1m)
bdrive drive 0 v = v(gate)*v(vd) + (1 - v(gate))*(v(trim) + v(sign)*(v(half) + v(overdrive)))

vcenter center 0 {vdd/2}
einp inp_source center drive 0 0.5
einn inn_source center drive 0 -0.5
rinp inp_source inp 10k
rinn inn_source inn 10k
cinp inp 0 5p
cinn inn 0 5p

* 1.024 MHz clock, 1 ns edges through 50 Ohm
vclk clk_source 0 pulse(0 {vdd} 1n 1n 1n 487.28125n 976.5625n)
rclk clk_source clk 50

x_dut vdd_comp 0 clk inp inn q qb strix_comp

* load: the drivers of twelve DAC cells and the wires of q and qb
vsink sink 0 {vdd/2}
x_dac_0 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_1 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_2 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_3 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_4 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_5 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_6 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_7 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_8 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_9 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_10 vdd 0 q qb sink sink nbias ncas strix_dac
x_dac_11 vdd 0 q qb sink sink nbias ncas strix_dac
cwq q 0 20f
cwqb qb 0 20f

.control
set num_threads=1
save vd clk q inp inn vdd_comp vdd_comp#branch
tran 0.5n 217u 0 1n

let vsup = vdd_comp[0]
let qn = v(q) / vsup
let clkn = v(clk) / vsup
let vin = v(inp) - v(inn)

* switching points on the way up and on the way down
meas tran t_up when qn = 0.5 rise = 1 from = 3u to = 102u
meas tran t_down when qn = 0.5 fall = 1 from = 102u to = 202u
if t_up > 3u & t_down > 102u
  meas tran v_up find vin at = $&t_up
  meas tran v_down find vin at = $&t_down
  let offset_mv = (v_up + v_down) / 2 * 1e3
  let hysteresis_mv = (v_up - v_down) * 1e3
  print offset_mv hysteresis_mv
end

* clock to q at 1 mV overdrive, both edges of q
meas tran delay_rise trig clkn val = 0.5 rise = 1 td = 205u targ qn val = 0.5 rise = 1 td = 205u
meas tran delay_fall trig clkn val = 0.5 rise = 1 td = 206u targ qn val = 0.5 fall = 1 td = 206u
if delay_rise > 0 & delay_rise < 400n & delay_fall > 0 & delay_fall < 400n
  let delay_ns = delay_rise * 1e9
  if delay_fall > delay_rise
    let delay_ns = delay_fall * 1e9
  end
  print delay_ns
end

* mean supply current over eight cycles that each flip q
meas tran idd avg vdd_comp#branch from = 206.0547u to = 213.8672u
let idd_ua = -idd * 1e6
print idd_ua

* second pass: clock to q against overdrive
* Decisions 7, 11 and 15 take q low and 8, 12 and 16 take it high; each figure is the mean
* of the pair, and a q that misses its cycle leaves the figure unprinted.
if t_up > 3u & t_down > 102u
  let trim_volt = offset_mv * 1m
  let half_volt = hysteresis_mv * 0.5m
  alter vgate dc = 0
  alter vtrim dc = $&trim_volt
  alter vhalf dc = $&half_volt
  save clk q vdd_comp
  tran 0.5n 17.5u 0 1n

  let qn = v(q) / vdd_comp[0]
  let clkn = v(clk) / vdd_comp[0]
  let fall_10mv = -1
  let rise_10mv = -1
  let fall_1mv = -1
  let rise_1mv = -1
  let fall_0p1mv = -1
  let rise_0p1mv = -1
  meas tran fall_10mv trig clkn val = 0.5 rise = 1 td = 6736.9375n targ qn val = 0.5 fall = 1 td = 6736.9375n
  meas tran rise_10mv trig clkn val = 0.5 rise = 1 td = 7713.5n targ qn val = 0.5 rise = 1 td = 7713.5n
  meas tran fall_1mv trig clkn val = 0.5 rise = 1 td = 10643.1875n targ qn val = 0.5 fall = 1 td = 10643.1875n
  meas tran rise_1mv trig clkn val = 0.5 rise = 1 td = 11619.75n targ qn val = 0.5 rise = 1 td = 11619.75n
  meas tran fall_0p1mv trig clkn val = 0.5 rise = 1 td = 14549.4375n targ qn val = 0.5 fall = 1 td = 14549.4375n
  meas tran rise_0p1mv trig clkn val = 0.5 rise = 1 td = 15526n targ qn val = 0.5 rise = 1 td = 15526n
  if fall_10mv > 0 & fall_10mv < 400n & rise_10mv > 0 & rise_10mv < 400n
    let delay_10mv_ns = (fall_10mv + rise_10mv) / 2 * 1e9
    print delay_10mv_ns
  end
  if fall_1mv > 0 & fall_1mv < 400n & rise_1mv > 0 & rise_1mv < 400n
    let delay_1mv_ns = (fall_1mv + rise_1mv) / 2 * 1e9
    print delay_1mv_ns
  end
  if fall_0p1mv > 0 & fall_0p1mv < 400n & rise_0p1mv > 0 & rise_0p1mv < 400n
    let delay_0p1mv_ns = (fall_0p1mv + rise_0p1mv) / 2 * 1e9
    print delay_0p1mv_ns
  end
end
.endc
.end

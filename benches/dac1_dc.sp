Strix first DAC full scale and levels
.include benches/lib/reference.sp

* supply, bias and reference current
vdd vdd 0 {vdd}
v_ref ref_supply 0 {vdd}
x_ref iref_source ref_supply reference_source
v_iref iref_source iref 0
x_bias vdd 0 vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* outputs held at VDD/2, where the virtual grounds sit
v_outp outp 0 {vdd/2}
v_outn outn 0 {vdd/2}

* both halves on one bit, q high first
v_bit bit 0 {vdd}
e_q q 0 bit 0 1
e_qb qb 0 vdd bit 1
x_dac1 vdd 0 iref ncas q qb q qb outp outn strix_dac1

.control
set num_threads=1
let full_scale_error_pct = -999
let level_difference_pct = -999
save v_outp#branch v_outn#branch v_iref#branch

* q high: the units sink from outp, whose source then carries a negative branch current
op
let i_ref = v_iref#branch
let i_high = v_outn#branch - v_outp#branch
let i_idle_high = v_outn#branch
* Each op makes a new plot, so the first one's figures are carried over as variables.
set ref_value = $&i_ref
set high_value = $&i_high
set idle_value = $&i_idle_high

* q low: the units sink from outn
alter v_bit dc = 0
op
let i_low = v_outp#branch - v_outn#branch
let i_idle_low = v_outp#branch
let i_ref = $ref_value
let i_high = $high_value
let i_idle_high = $idle_value

* errors against four times iref, and between the two levels
if i_ref > 0 & i_high > 0 & i_low > 0
  let i_ref_ua = 1e6*i_ref
  let i_high_ua = 1e6*i_high
  let i_low_ua = 1e6*i_low
  let i_idle_na = 1e9*max(abs(i_idle_high), abs(i_idle_low))
  let full_scale_error_pct = 100*((i_high + i_low)/2/(4*i_ref) - 1)
  let level_difference_pct = 100*(i_high - i_low)/((i_high + i_low)/2)
  print i_ref_ua i_high_ua i_low_ua i_idle_na
end
print full_scale_error_pct level_difference_pct
.endc
.end

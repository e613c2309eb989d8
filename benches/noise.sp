Strix front-end noise
.include cells/strix_int1.spice
.include cells/strix_int2.spice
.include benches/lib/sense_mirror.sp
.include benches/lib/reference.sp

* supply and bias
vsupply vdd 0 {vdd}
vss vss 0 0
x_ref iref vdd reference_source
x_bias vdd vss vmid nbias ncas pbias pcas ndac2 knee_ref strix_bias

* sense mirror at I_cm = 8 uA, +4 uA differential against DAC1 at q = 1
* i_trim takes up the DAC's own error, so that v1 sits near zero.
i_p 0 vgp 10u
i_n 0 vgn 6u
i_trim 0 vgp 0
x_mirror vgp vgn vss sense_mirror

* noise input between the virtual grounds
* A current x from this source changes I_d by 2x.
i_test vgn vgp dc 0 ac 1

* integrators out of reset
v_rst rst 0 0
x_int1 vdd vss vgp vgn v1p v1n rst vmid nbias ncas pbias pcas knee_ref strix_int1
x_int2 vdd vss v1p v1n v2p v2n rst vmid nbias ncas pbias pcas strix_int2

* DC point across C1
r_hold_p vgp v1n 10g noisy=0
r_hold_n vgn v1p 10g noisy=0

* DAC1 held at q = 1
* All units steer to vgp. Split four and four, the DAC's common noise would cancel and
* hide its gain noise.
vq q 0 {vdd}
vqb qb 0 0
x_dac1 vdd vss iref ncas q qb q qb vgp vgn strix_dac1

* a copy of DAC1 alone, every unit into one held node, its current read as a voltage
x_ref_alone iref_alone vdd reference_source
v_hold_alone hold_alone 0 dc {vdd/2} ac 1
v_sense_alone hold_alone outp_alone 0
v_outn_alone outn_alone 0 {vdd/2}
x_dac1_alone vdd vss iref_alone ncas q qb q qb outp_alone outn_alone strix_dac1
h_sense_alone sense_alone 0 v_sense_alone 1

* poly resistor beside an ideal one of the same value
i_poly 0 poly dc 1n ac 1
x_poly poly vss vss sky130_fd_pr__res_high_po w=1 l=200
r_plain poly vss 1e15

.control
set num_threads=1
let i_dac_na = -1
let i_floor_na = -1
let snr_noise_db = -1
let poly_noise_ratio = -1
let noise_sq = -1
let signal_na = -1

* trim the input until v1 sits near zero, tightening the hold resistors in steps
set trim_value = 0
foreach r_value 1e6 1e8 1e10 1e10
  alter r_hold_p = $r_value
  alter r_hold_n = $r_value
  op
  let trim_now = $trim_value - (v(v1p) - v(v1n))/$r_value
  set trim_value = $&trim_now
  alter i_trim dc = $trim_value
end
op
let v1_mv = 1000*(v(v1p) - v(v1n))
let trim_na = 1e9*$trim_value
let r_poly = v(poly)/1n
set r_poly_value = $&r_poly
set v1_value = $&v1_mv
print v1_mv trim_na

* DAC1 with its reference mirror and reference source, from the copy alone
* The extracted DAC's devices carry no names, so its share is read from the copy's output
* current instead of device by device. A current into vgp alone refers to i_test at half.
noise v(sense_alone) v_hold_alone dec 20 10 4k 1
let dac_half = onoise_total/2
set dac_half_value = $&dac_half

* noise of the front end, 10 Hz to 4 kHz
noise v(v1p,v1n) i_test dec 20 10 4k 1
let dac_sq = $dac_half_value*$dac_half_value

* The floor is the whole input noise less the DAC sum above, which is the same as the
* front end with DAC1 and its reference taken out. The factor 2 refers i_test to I_d.
* A first state that missed its trim would read the clamp's noise, so it reads nothing.
let floor_sq = inoise_total*inoise_total - dac_sq
let trimmed = abs($v1_value) lt 10
if floor_sq > 0 & trimmed
  let i_dac_na = 2e9*sqrt(dac_sq)
  let i_floor_na = 2e9*sqrt(floor_sq)
  set floor_whole = $&i_floor_na
end
print i_dac_na i_floor_na

* the same split in two bands, from which the model takes the 1/f and white parts
set band_read = 0
if floor_sq > 0 & trimmed
  set band_read = 1
end
foreach band 1 2
  if $band = 1
    noise v(sense_alone) v_hold_alone dec 20 10 400 1
  else
    noise v(sense_alone) v_hold_alone dec 20 400 4k 1
  end
  let dac_half = onoise_total/2
  set dac_half_value = $&dac_half
  if $band = 1
    noise v(v1p,v1n) i_test dec 20 10 400 1
  else
    noise v(v1p,v1n) i_test dec 20 400 4k 1
  end
  let dac_sq = $dac_half_value*$dac_half_value
  let floor_sq = inoise_total*inoise_total - dac_sq
  if floor_sq > 0
    let i_dac_band = 2e9*sqrt(dac_sq)
    let i_floor_band = 2e9*sqrt(floor_sq)
    if $band = 1
      set dac_low = $&i_dac_band
      set floor_low = $&i_floor_band
    else
      set dac_high = $&i_dac_band
      set floor_high = $&i_floor_band
    end
  else
    set band_read = 0
  end
end
if $band_read = 1
  let i_dac_low_na = $dac_low
  let i_dac_high_na = $dac_high
  let i_floor_low_na = $floor_low
  let i_floor_high_na = $floor_high
  print i_dac_low_na i_dac_high_na i_floor_low_na i_floor_high_na
end

* DAC1's white part stays white on the bitstream and adds in full; its 1/f part is gain noise
if $band_read = 1
  let low_width = 400 - 10
  let high_width = 4000 - 400
  let low_log = ln(400/10)
  let high_log = ln(4000/400)
  let low_sq = i_dac_low_na^2
  let high_sq = i_dac_high_na^2
  let det = low_width*high_log - high_width*low_log
  let white = (low_sq*high_log - high_sq*low_log)/det
  let flicker = (low_width*high_sq - high_width*low_sq)/det
  if white < 0
    let white = 0
    let flicker = (low_sq + high_sq)/(low_log + high_log)
  end
  if flicker < 0
    let white = (low_sq + high_sq)/(low_width + high_width)
    let flicker = 0
  end
  let i_dac_white_na = sqrt(white*(low_width + high_width))
  let i_dac_flicker_na = sqrt(flicker*(low_log + high_log))
  let i_floor_na = $floor_whole
  let signal_na = 4000*10^(-3/20)/sqrt(2)
  let noise_sq = (signal_na/4000)^2*i_dac_flicker_na^2 + i_dac_white_na^2 + i_floor_na^2
  let snr_noise_db = 10*log10(signal_na^2/noise_sq)
end
print i_dac_white_na i_dac_flicker_na snr_noise_db

* in-band noise that iref may carry on top, as gain noise like DAC1's own
let iref_76_na = -1
let iref_83_na = -1
if snr_noise_db > 76
  let iref_76_na = 1000*sqrt(10^(-7.6) - noise_sq/signal_na^2)
end
if snr_noise_db > 83
  let iref_83_na = 1000*sqrt(10^(-8.3) - noise_sq/signal_na^2)
end
print iref_76_na iref_83_na

* poly resistor against 4kT/R
alter r_plain = $r_poly_value
noise v(poly) i_poly dec 5 10 4k 1
let poly_noise_ratio = (onoise_total_r.x_poly.rbody/onoise_total_r_plain)^2
let r_poly_kohm = $r_poly_value/1000
print r_poly_kohm poly_noise_ratio
.endc
.end

* Phase margin at every unity crossing of a return ratio
* Takes the complex vector loop and the whole turns to take off its phase. The first
* falling crossing is judged on the unwrapped phase; any other crossing, a rising one where
* the loop is blocked at DC or a later one where a resonance lifts the loop gain back over
* one, is judged on its distance from -180 degrees. Where the
* loop crosses the negative real axis outside -1, the margin is the negative of that
* gain in dB, so a resonance that circles -1 cannot pass.
let margin_mag = mag(loop)
let margin_deg = 180/pi*cph(loop) - 360*turns
let margin_freq = real(frequency)
let crossings = 0
let falls = 0
let pm_deg = 999
let ugf_hz = -1
let index = 1
while index < length(margin_mag)
  let before = margin_mag[index - 1] ge 1
  let after = margin_mag[index] ge 1
  if before ne after
    let share = ln(margin_mag[index - 1])/(ln(margin_mag[index - 1]) - ln(margin_mag[index]))
    let phase = margin_deg[index - 1] + share*(margin_deg[index] - margin_deg[index - 1])
    let wrapped = phase - 360*floor((phase + 180)/360)
    let margin = 180 - abs(wrapped)
    if before & (falls = 0)
      let margin = 180 + phase
      let falls = 1
    end
    if margin < pm_deg
      let pm_deg = margin
      let ugf_hz = margin_freq[index - 1]*exp(share*ln(margin_freq[index]/margin_freq[index - 1]))
    end
    let crossings = crossings + 1
  end
  let below = imag(loop[index - 1]) lt 0
  let later = imag(loop[index]) lt 0
  if below ne later
    let share = imag(loop[index - 1])/(imag(loop[index - 1]) - imag(loop[index]))
    let axis = real(loop[index - 1]) + share*(real(loop[index]) - real(loop[index - 1]))
    if axis < -1
      let margin = -20*log10(-axis)
      if margin < pm_deg
        let pm_deg = margin
        let ugf_hz = margin_freq[index]
      end
    end
  end
  let index = index + 1
end
if crossings = 0
  let pm_deg = -999
end

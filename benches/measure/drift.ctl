* Drift against the 27 C run
* Needs vectors temperatures and frequencies of equal length, one run at 27 C.
* Gives drift_valid (1 or 0), drift_pct (largest |f - f27| / f27, %) and
* drift_worst_temperature.
.control
let drift_valid = 0
let drift_pct = 0
let drift_worst_temperature = 0
let drift_reference = -1
let drift_bad = 0
let drift_index = 0
while drift_index < length(temperatures)
  if abs(temperatures[drift_index] - 27) < 0.01
    let drift_reference = frequencies[drift_index]
  end
  if frequencies[drift_index] <= 0
    let drift_bad = 1
  end
  let drift_index = drift_index + 1
end
if length(frequencies) <> length(temperatures)
  let drift_bad = 1
end

if drift_reference > 0 and drift_bad = 0
  let drift_index = 0
  while drift_index < length(temperatures)
    let drift_error = abs(frequencies[drift_index] / drift_reference - 1) * 100
    if drift_error > drift_pct
      let drift_pct = drift_error
      let drift_worst_temperature = temperatures[drift_index]
    end
    let drift_index = drift_index + 1
  end
  let drift_valid = 1
end
.endc

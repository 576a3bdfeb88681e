* Cycle-by-cycle clock figures of v(clk)
* Needs vectors clock_from and clock_to (one or more windows, s, made with
* compose), threshold (V) and nominal (Hz).
* Gives clock_cycles (all windows), clock_frequency (mean of the first window,
* Hz), clock_frequency_error and clock_duty_error (largest over every cycle,
* %), clock_duty_worst (duty - 50 % of that cycle, signed).
.control
let clock_cycles = 0
let clock_frequency = 0
let clock_frequency_error = 0
let clock_duty_error = 0
let clock_duty_worst = 0
let clock_level = threshold
let clock_window = 0
while clock_window < length(clock_from)
* ngspice refuses to index a vector of length one
if length(clock_from) > 1
  let clock_start = clock_from[clock_window]
  let clock_stop = clock_to[clock_window]
else
  let clock_start = clock_from
  let clock_stop = clock_to
end
let clock_first = -1
let clock_last = -1

* first rising edge in the window
let edge_rise = -1
meas tran edge_rise when v(clk)=$&clock_level rise=1 from=$&clock_start
let clock_now = edge_rise

while clock_now > 0
  let edge_next = -1
  let edge_fall = -1
  * a search from just after an edge can return that edge again, a few ps early, by
  * interpolation, so it starts a quarter of the nominal period later
  let search_from = clock_now + 0.25 / nominal
  meas tran edge_next when v(clk)=$&clock_level rise=1 from=$&search_from
  if edge_next <= clock_now
    break
  end
  if edge_next > clock_stop
    break
  end
  meas tran edge_fall when v(clk)=$&clock_level fall=1 from=$&clock_now
  if edge_fall <= clock_now
    break
  end
  if edge_fall >= edge_next
    break
  end

  let period = edge_next - clock_now
  let frequency_error = abs(1 / period / nominal - 1) * 100
  let duty = (edge_fall - clock_now) / period * 100 - 50
  if frequency_error > clock_frequency_error
    let clock_frequency_error = frequency_error
  end
  if abs(duty) > clock_duty_error
    let clock_duty_error = abs(duty)
    let clock_duty_worst = duty
  end
  if clock_first < 0
    let clock_first = clock_now
  end
  let clock_last = edge_next
  let clock_cycles = clock_cycles + 1
  let clock_now = edge_next
end

if clock_window = 0 and clock_cycles > 0
  let clock_frequency = clock_cycles / (clock_last - clock_first)
end
let clock_window = clock_window + 1
end
.endc

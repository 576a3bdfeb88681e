* Rawtick chip bench: five EN pulses with the sequencer in d_cosim, the last ended by a reset during a CLK high pulse
.include $ROOT/spice/rawtick_trim.spice
.include $ROOT/spice/rawtick_analog.spice
.include $ROOT/spice/rawtick.spice
.include $ROOT/spice/rawtick_sequencer_cosim.spice

* schedule: a wake from rest; a re-enable 20 ns after it, while the analog is still on;
* 400 ns off, so the analog goes off, then a dropout of 1.5 us that ends before the ring
* starts; 200 ns off and a full wake; 5 us off and a last wake, which ends in a reset
* during a CLK high pulse. Full wakes hold EN for 11 us, so a READY up to 1 us past the
* wake_time limit of 10 us is measured.
.param t_wake1 = 0.3u
.param t_off1 = {t_wake1 + 11u}
.param t_wake2 = {t_off1 + 20n}
.param t_off2 = {t_wake2 + 11u}
.param t_wake3 = {t_off2 + 400n}
.param t_off3 = {t_wake3 + 1.5u}
.param t_wake4 = {t_off3 + 200n}
.param t_off4 = {t_wake4 + 11u}
.param t_wake5 = {t_off4 + 5u}
.param t_reset = {t_wake5 + 11u}

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 1.2
rref vref_source vref 10k

* EN and RST_N schedule, then a reset armed at t_reset that lands 5 ns after a CLK rise
ven_plan en_plan 0 pwl(0 0 {t_wake1} 0 {t_wake1+1n} 1 {t_off1} 1 {t_off1+1n} 0 {t_wake2} 0 {t_wake2+1n} 1
+ {t_off2} 1 {t_off2+1n} 0 {t_wake3} 0 {t_wake3+1n} 1 {t_off3} 1 {t_off3+1n} 0 {t_wake4} 0 {t_wake4+1n} 1
+ {t_off4} 1 {t_off4+1n} 0 {t_wake5} 0 {t_wake5+1n} 1)
vrst_plan rst_plan 0 pwl(0 0 0.1u 0 {0.1u+1n} 1)
varm arm 0 pwl(0 0 {t_reset} 0 {t_reset+1n} 1)
aplan [en_plan rst_plan arm clk] [en_digital rst_digital arm_digital clk_digital] stimulus_adc
areset arm_digital clk_digital zero zero reset_digital reset_digital_b stimulus_flop
aen [en_digital reset_digital_b] en_gated stimulus_and
arst [rst_digital reset_digital_b] rst_gated stimulus_and
azero zero stimulus_zero
aout [en_gated rst_gated] [en_source rst_source] stimulus_dac
ren en_source en 1k
rrst rst_source rst_n 1k
.model stimulus_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model stimulus_flop d_dff(clk_delay=5n set_delay=1n reset_delay=1n)
.model stimulus_and d_and(rise_delay=1p fall_delay=1p)
.model stimulus_zero d_pulldown
.model stimulus_dac dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)

xchip avdd dvdd 0 vref en rst_n clk ready rawtick

* next stage
xload clk 0 0 dvdd dvdd clk_next sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
cnext clk_next 0 5f
cready ready 0 20f

.control
set num_threads=1
save clk ready en rst_n dvdd xchip.xanalog.vreg xchip.xanalog.vctrl xchip.clk_raw xchip.analog_en xchip.xanalog.enl
* the ring's edges get short steps from truncation error control; a 0.5 ns cap between
* them takes 30 % less CPU than 0.2 ns and, at tt, lies nearer a run with tight tolerances
* (doc/design_notes.rst, Chip bench near its time-out)
tran 0.5n 52.9u

let threshold = v(dvdd)[0] / 2
let nominal = 25e6
let end_time = time[length(time) - 1]
let wake_worst = 0
let wakes_measured = 0

* each EN rise but the dropout: READY must be high when EN next falls; the wake time runs
* to the last READY rise before that, or is zero where READY never dropped
let wake = 1
while wake <= 5
  let en_rise = -1
  let en_fall = -1
  let ready_rise = -1
  let ready_end = 0
  let ready_start = 0
  meas tran en_rise when v(en)=$&threshold rise=$&wake
  if en_rise > 0
    meas tran en_fall when v(en)=$&threshold fall=1 from=$&en_rise
    if en_fall < en_rise
      let en_fall = end_time
    end
    let end_check = en_fall - 1n
    let start_check = en_rise + 1n
    meas tran ready_end find v(ready) at=$&end_check
    meas tran ready_start find v(ready) at=$&start_check
    let last_rise = -1
    let count = 1
    while count < 100
      let ready_rise = -1
      meas tran ready_rise when v(ready)=$&threshold rise=$&count from=$&en_rise
      if ready_rise < en_rise or ready_rise > en_fall
        break
      end
      let last_rise = ready_rise
      let count = count + 1
    end
    if wake = 3
      let dropout_ready_rises = count - 1
      echo "wake 3 is the dropout, with $&dropout_ready_rises READY rises"
    else
    if ready_end > threshold
      if last_rise > en_rise
        let wake_time = last_rise - en_rise
      else
        let wake_time = 0
      end
      if ready_start > threshold
        echo "wake $&wake: READY already high at EN rise, last READY rise after $&wake_time s"
      else
        echo "wake $&wake: EN to READY $&wake_time s"
      end
      if wake_time > wake_worst
        let wake_worst = wake_time
      end
      let wakes_measured = wakes_measured + 1
    else
      echo "wake $&wake: READY low when EN fell"
    end
    end
  else
    echo "wake $&wake: no EN rise"
  end
  let wake = wake + 1
end

* gated windows: every READY high pulse, to 100 ns after READY falls or to the next rise
set from_list = ( )
set to_list = ( )
let pulse = 1
while pulse < 100
  let ready_rise = -1
  let ready_fall = -1
  let ready_next = -1
  meas tran ready_rise when v(ready)=$&threshold rise=$&pulse
  if ready_rise <= 0
    break
  end
  meas tran ready_fall when v(ready)=$&threshold fall=1 from=$&ready_rise
  if ready_fall < ready_rise
    let ready_fall = end_time
  end
  let window_end = ready_fall + 100n
  meas tran ready_next when v(ready)=$&threshold rise=1 from=$&ready_fall
  if ready_next > ready_rise and ready_next < window_end
    let window_end = ready_next
  end
  echo "gated window $&pulse: $&ready_rise s to $&window_end s"
  set from_list = ( $from_list $&ready_rise )
  set to_list = ( $to_list $&window_end )
  let pulse = pulse + 1
end
compose clock_from values $from_list
compose clock_to values $to_list
.endc
.include $ROOT/benches/measure/clock.ctl
.control
echo "wakes_measured = $&wakes_measured"
if wakes_measured = 4
  let en_to_ready_us = wake_worst * 1e6
  echo "en_to_ready_us = $&en_to_ready_us"
end
if clock_cycles >= 60
  echo "gated_cycles = $&clock_cycles"
  echo "gated_error_pct = $&clock_frequency_error"
  echo "duty_error_pct = $&clock_duty_error"
  echo "duty_worst_pct = $&clock_duty_worst"
end

* wake overshoot and the state after the reset
meas tran vreg_peak_v max v(xchip.xanalog.vreg)
let last = length(time) - 1
let reset_clk_v = v(clk)[last]
let reset_clk_raw_v = v(xchip.clk_raw)[last]
let reset_vreg_v = v(xchip.xanalog.vreg)[last]
echo "vreg_peak_v = $&vreg_peak_v"
echo "reset_clk_v = $&reset_clk_v"
echo "reset_clk_raw_v = $&reset_clk_raw_v"
echo "reset_vreg_v = $&reset_vreg_v"
.endc
.end

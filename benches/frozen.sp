* Rawtick frozen bench: the frequency bench with VCTRL held at its tt value
.include $ROOT/spice/rawtick_trim.spice
.include $ROOT/spice/rawtick_analog.spice

* supplies and sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 1.2
rref vref_source vref 10k
venable enable_source 0 {dvdd}
renable enable_source aen 1k
vgate gate_source 0 {dvdd}
rgate gate_source gate_en 1k

xanalog avdd dvdd 0 vref aen gate_en clk_raw clk rawtick_analog

* next stage
xload clk 0 0 dvdd dvdd clk_next sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
cnext clk_next 0 5f

* VCTRL hold at the running tt value of the frequency bench (run_vctrl_v)
.param vctrl_frozen = 0.1713
vhold hold 0 {vctrl_frozen}
rhold hold xanalog.vctrl 1

* kick
.ic v(xanalog.xcore.n1)=0 v(xanalog.xcore.n2)=1.5

.control
set num_threads=1
save clk hold dvdd xanalog.vctrl

* live run with the hold open, then the held run; shell variables outlive destroy
set live_value = 0
set live_freq_value = 0
set held_value = 0
set held_freq_value = 0
foreach hold_resistance 1e12 1
  alter rhold = $hold_resistance

  * held and cold, the ring can run near 10 MHz: ten cycles fit where thirty do not
  let last_rise = 31
  if $hold_resistance < 1e6
    let last_rise = 11
  end
  tran 0.15n 3.6u
  let threshold = v(dvdd)[0] / 2
  let first = -1
  let last = -1
  meas tran first when v(clk)=$&threshold rise=1 from=2u
  meas tran last when v(clk)=$&threshold rise=$&last_rise from=2u
  if first > 0 and last > first
    meas tran run_vctrl avg v(xanalog.vctrl) from=$&first to=$&last
    let frequency = (last_rise - 1) / (last - first) / 1e6
    if $hold_resistance > 1e6
      set live_value = "$&run_vctrl"
      set live_freq_value = "$&frequency"
    else
      let held_now = v(hold)[0]
      set held_value = "$&held_now"
      set held_freq_value = "$&frequency"
    end
  end
  destroy all
end

let live = $live_value
let held = $held_value
let live_freq_mhz = $live_freq_value
let freq_mhz = $held_freq_value
echo "live_vctrl_v = $&live"
echo "live_freq_mhz = $&live_freq_mhz"
if live > 0 and held > 0
  let hold_error_mv = abs(held - live) * 1000
  echo "hold_error_mv = $&hold_error_mv"
end
if freq_mhz > 0
  echo "freq_mhz = $&freq_mhz"
end
.endc
.end

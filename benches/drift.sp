* Rawtick drift bench: the frequency bench at seven temperatures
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

* kick
.ic v(xanalog.xcore.n1)=0 v(xanalog.xcore.n2)=1.5

.control
set num_threads=1
save clk dvdd
set temperature_list = ( -40 -15 10 27 60 90 125 )
set frequency_list = ( )
foreach temperature $temperature_list
  option temp=$temperature
  tran 0.15n 3.6u
  let threshold = v(dvdd)[0] / 2
  let first = -1
  let last = -1
  let frequency = 0
  meas tran first when v(clk)=$&threshold rise=1 from=2u
  meas tran last when v(clk)=$&threshold rise=31 from=2u
  if first > 0 and last > first
    let frequency = 30 / (last - first)
  end
  echo "drift run at $temperature C: $&frequency Hz"
  set frequency_list = ( $frequency_list $&frequency )
  destroy all
end
compose frequencies values $frequency_list
* compose would read '-40 -15' as one difference, so the temperatures go in one by one
let temperatures = vector(length(frequencies))
let index = 0
foreach temperature $temperature_list
  let temperatures[index] = $temperature
  let index = index + 1
end
.endc
.include $ROOT/benches/measure/drift.ctl
.control
if drift_valid = 1
  echo "drift_pct = $&drift_pct"
  echo "drift_worst_temperature = $&drift_worst_temperature"
end
.endc
.end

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

* VCTRL hold at the tt value of the frequency bench
.param vctrl_frozen = 0.2772
vhold hold 0 {vctrl_frozen}
rhold hold xanalog.vctrl 1

* kick
.ic v(xanalog.xcore.n1)=0 v(xanalog.xcore.n2)=1.5

.control
set num_threads=1
save clk hold dvdd xanalog.xctat.vct xanalog.vreg xanalog.vthrm xanalog.vr xanalog.vps xanalog.vctrl vavdd#branch vdvdd#branch

* live VCTRL with the hold open
alter rhold = 1e12
op
let live = v(xanalog.vctrl)
let held = v(hold)
let hold_error_mv = abs(held - live) * 1000
echo "live_vctrl_v = $&live"
echo "hold_error_mv = $&hold_error_mv"
destroy all
alter rhold = 1

tran 0.1n 2u
let threshold = v(dvdd)[0] / 2
let first = -1
let last = -1
meas tran first when v(clk)=$&threshold rise=1 from=0.4u
meas tran last when v(clk)=$&threshold rise=31 from=0.4u
if first > 0 and last > first
  let freq_mhz = 30 / (last - first) / 1e6
  echo "freq_mhz = $&freq_mhz"
end
.endc
.end

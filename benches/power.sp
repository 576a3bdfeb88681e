* Rawtick power bench: wake, run, disable and power-down with the sequencer as kit cells
.include $ROOT/spice/rawtick_trim.spice
.include $ROOT/spice/rawtick_analog.spice
.include $ROOT/spice/rawtick.spice
.include $ROOT/build/sequencer/rawtick_sequencer_cells.spice

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 1.2
rref vref_source vref 10k

* reset, wake at 0.3 us, disable at 11.3 us
ven_source en_source 0 pwl(0 0 0.3u 0 0.301u {dvdd} 11.3u {dvdd} 11.301u 0)
ren en_source en 1k
vrst_source rst_source 0 pwl(0 0 0.1u 0 0.101u {dvdd})
rrst rst_source rst_n 1k

xchip avdd dvdd 0 vref en rst_n clk ready rawtick

* next stage
xload clk 0 0 dvdd dvdd clk_next sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
cnext clk_next 0 5f
cready ready 0 20f

.control
set num_threads=1
save clk ready en dvdd vavdd#branch vdvdd#branch xchip.xanalog.vreg
* steps of up to 1 ns: each iteration costs about 6 ms with the sequencer as kit cells,
* and truncation error control still gives the ring's edges short steps
tran 1n 17u

let threshold = v(dvdd)[0] / 2
let supply = -(i(vavdd) + i(vdvdd))
let ready_rise = -1
meas tran ready_rise when v(ready)=$&threshold rise=1
if ready_rise > 0 and ready_rise < 11u
  let active_from = ready_rise + 0.2u
  meas tran active avg supply from=$&active_from to=11.2u
  let active_current_ua = active * 1e6
  echo "active_current_ua = $&active_current_ua"
end

* the analog is off within a few microseconds of EN falling
meas tran off avg supply from=15u to=17u
let off_current_ua = off * 1e6
echo "off_current_ua = $&off_current_ua"
meas tran off_vreg avg v(xchip.xanalog.vreg) from=15u to=17u
echo "off_vreg_v = $&off_vreg"
.endc
.end

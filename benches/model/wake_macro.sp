* Rawtick model comparison: the whole macro woken by EN, the sequencer in d_cosim
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rawtick_trim.spice
.include @ROOT@/spice/rawtick_analog.spice
.include @ROOT@/spice/rawtick.spice
.include @ROOT@/spice/rawtick_sequencer_cosim.spice

.param t_wake = 0.3u

* supplies and sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 1.2
rref vref_source vref 10k
ven_source en_source 0 pwl(0 0 {t_wake} 0 {t_wake + 1n} {dvdd})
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
save en ready clk dvdd xchip.clk_raw xchip.xanalog.vreg xchip.xanalog.vctrl

* the slowest wake reaches READY near 7.1 us after EN
tran 0.2n 8.6u
let threshold = v(dvdd)[0] / 2
meas tran enable when v(en)=$&threshold rise=1
meas tran ready_rise when v(ready)=$&threshold rise=1
let wake = ready_rise - enable
echo "macro wake $&wake"

* the wake's waveforms, for the datasheet's plot
write wake_macro.raw v(en) v(ready) v(clk) v(xchip.clk_raw) v(xchip.xanalog.vreg) v(xchip.xanalog.vctrl)
.endc
.end

* Rawtick model comparison: the whole macro off, the sequencer as kit cells, after its reset
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rawtick_trim.spice
.include @ROOT@/spice/rawtick_analog.spice
.include @ROOT@/spice/rawtick.spice
.include @ROOT@/build/sequencer/rawtick_sequencer_cells.spice

* supplies and sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 1.2
rref vref_source vref 10k
vrst_source rst_source 0 pwl(0 0 0.1u 0 0.101u {dvdd})
rrst rst_source rst_n 1k
ren en 0 1k

xchip avdd dvdd 0 vref en rst_n clk ready rawtick

* next stage
xload clk 0 0 dvdd dvdd clk_next sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
cnext clk_next 0 5f
cready ready 0 20f

.control
set num_threads=1
save vavdd#branch vdvdd#branch
tran 1n 1u
let supply = -(i(vavdd) + i(vdvdd))
meas tran off avg supply from=0.5u to=1u
echo "macro off $&off"
.endc
.end

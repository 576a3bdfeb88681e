* Rawtick model block: ring, shifter and gate from the chain's VREG, VTHRM and VCTRL
.include @HEADER@
.include @NETLIST@

* rails from the chain block
vvreg vreg 0 @VREG@
vvthrm vthrm 0 @VTHRM@
vvctrl vctrl 0 @VCTRL@
vdvdd dvdd 0 {dvdd}
venable enable_source 0 {dvdd}
renable enable_source aen 1k
vgate gate_source 0 {dvdd}
rgate gate_source gate_en 1k

xcore vreg vthrm vps vctrl 0 ring vreg rawtick_core
xshifter vreg dvdd 0 ring vreg aen enl enl_b clk_raw rawtick_shifter
xgate dvdd 0 clk_raw gate_en clk rawtick_gate

* next stage
xload clk 0 0 dvdd dvdd clk_next sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
cnext clk_next 0 5f

* kick
.ic v(xcore.n1)=0 v(xcore.n2)=@VREG@

.control
set num_threads=1
save clk_raw clk dvdd vvreg#branch vdvdd#branch

* the bias leg settles in about 2 us, as in the freq bench
tran 0.15n 3.8u
let threshold = v(dvdd)[0] / 2
meas tran first when v(clk_raw)=$&threshold rise=1 from=2u
meas tran last when v(clk_raw)=$&threshold rise=31 from=2u
meas tran gate_clk when v(clk)=$&threshold rise=1 from=$&first
let frequency = 30 / (last - first)
let clk_delay = gate_clk - first
let ring_current = -(i(vvreg) + i(vdvdd))
meas tran running_current avg ring_current from=$&first to=$&last
echo "ring frequency $&frequency"
echo "ring clk_delay $&clk_delay"
echo "ring current $&running_current"
.endc
.end

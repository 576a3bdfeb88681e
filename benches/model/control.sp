* Rawtick model block: op-amp, core, shifter and gate, the ring running, from the chain's VREG, VTHRM and VR
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rawtick_trim.spice

* rails from the chain block
vvreg vreg 0 @VREG@
vvthrm vthrm 0 @VTHRM@
vvr vr 0 @VR@
vdvdd dvdd 0 {dvdd}
venable enable_source 0 {dvdd}
renable enable_source aen 1k
vgate gate_source 0 {dvdd}
rgate gate_source gate_en 1k

* the leaves as in rawtick_analog, less the regulator and the ctat
xopamp vreg 0 vps vr vctrl enl_b run opamp_out opamp_out rawtick_opamp
xcore vreg vthrm vps vctrl 0 ring run rawtick_core
xshifter vreg dvdd 0 ring run aen enl enl_b clk_raw rawtick_shifter
xgate dvdd 0 clk_raw gate_en clk rawtick_gate
cwire_clk_raw clk_raw 0 20f

* next stage
xload clk 0 0 dvdd dvdd clk_next sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
cnext clk_next 0 5f

* kick, and the operating point as in the freq bench
.ic v(xcore.n1)=0 v(xcore.n2)=@VREG@
.nodeset v(vps)=1.28 v(vctrl)=0.17 v(run)=1.5

.control
set num_threads=1
save clk_raw clk dvdd vctrl

* the bias leg and the op-amp settle in about 2 us, as in the freq bench
tran 0.15n 4.2u
let threshold = v(dvdd)[0] / 2
meas tran first when v(clk_raw)=$&threshold rise=1 from=2u
meas tran last when v(clk_raw)=$&threshold rise=31 from=2u
meas tran gate_clk when v(clk)=$&threshold rise=1 from=$&first
meas tran running_vctrl avg v(vctrl) from=$&first to=$&last
let frequency = 30 / (last - first)
let clk_delay = gate_clk - first
echo "control frequency $&frequency"
echo "control clk_delay $&clk_delay"
echo "control vctrl $&running_vctrl"
.endc
.end

* Rawtick model block: regulator, ctat, op-amp and sensor at their operating point, the ring parked
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rawtick_trim.spice

* supplies and sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 1.2
rref vref_source vref 10k
venable enable_source 0 {dvdd}
renable enable_source aen 1k

* the leaves as in rawtick_analog, but the core's starving gates sit on VREG, so the ring
* draws no current and the op-amp's output drives no load at DC
xregulator avdd dvdd 0 vref enl vreg ena ena_b rawtick_regulator
xctat avdd vreg 0 ena ena_b vthrm vr rawtick_ctat
xopamp vreg 0 vps vr vctrl enl_b run opamp_out opamp_out rawtick_opamp
xcore vreg vthrm vps vreg 0 ring run rawtick_core
xshifter vreg dvdd 0 ring run aen enl enl_b clk_raw rawtick_shifter

.nodeset v(vreg)=1.5 v(xctat.vct)=1.08 v(vthrm)=2.22 v(vr)=2.2 v(vps)=1.28 v(vctrl)=0.17 v(run)=1.5

.control
set num_threads=1
op
echo "chain vreg $&v(vreg)"
echo "chain vthrm $&v(vthrm)"
echo "chain vr $&v(vr)"
echo "chain vps $&v(vps)"
echo "chain vctrl $&v(vctrl)"
echo "chain run $&v(run)"
.endc
.end

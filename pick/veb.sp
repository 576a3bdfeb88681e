* Rawtick pick: pnp emitter voltage in its divider over temperature
.lib @LIB@ tt
.include @ROOT@/spice/rawtick_trim.spice
.temp @TEMP@

* the regulator holds VREG 1.5 mV above its 1.5 V design value at tt (freq run)
vreg vreg 0 1.5015
xtop vreg vct vss sky130_fd_pr__res_high_po w=0.5 l={l_ctat_top}
xbottom vct emitter vss sky130_fd_pr__res_high_po w=0.5 l={l_ctat_bottom}
xpnp 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
vss vss 0 0

.control
set num_threads=1
op
echo pick veb @TEMP@ $&v(emitter)
.endc
.end

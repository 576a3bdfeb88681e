* Rawtick pick: pnp emitter voltage in its divider over temperature
* models of the corner, as the sign-off loads them
@HEADER@
.include @ROOT@/spice/rawtick_trim.spice
.temp @TEMP@

vreg vreg 0 @VREG@
xtop vreg vct vss sky130_fd_pr__res_high_po w=@WIDTH@ l={l_ctat_top}
xbottom vct emitter vss sky130_fd_pr__res_high_po w=@WIDTH@ l={l_ctat_bottom}
xpnp 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
vss vss 0 0

.control
set num_threads=1
op
echo pick veb @TEMP@ $&v(emitter)
.endc
.end

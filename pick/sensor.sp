* Rawtick pick: sensor transfer VPS against VTHRM over temperature
* models of the corner, as the sign-off loads them
@HEADER@
.include @ROOT@/build/extracted/rawtick_core.spice
.temp @TEMP@

vreg vreg 0 @VREG@
vthrm vthrm 0 2.3
xcore vreg vthrm vps vreg 0 ring vreg rawtick_core

.control
set num_threads=1
dc vthrm 1.8 2.9 0.05
echo pick vthrm @TEMP@ $&v(vthrm)
echo pick vps @TEMP@ $&v(vps)
.endc
.end

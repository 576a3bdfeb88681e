* Rawtick pick: sensor transfer VPS against VTHRM over temperature
.lib @LIB@ tt
.include @ROOT@/build/xschem/rawtick_core.spice
.temp @TEMP@

* the regulator holds VREG 1.5 mV above its 1.5 V design value at tt (freq run)
vreg vreg 0 1.5015
vthrm vthrm 0 2.3
xcore vreg vthrm vps vreg 0 ring vreg rawtick_core

.control
set num_threads=1
dc vthrm 1.8 2.9 0.05
echo pick vthrm @TEMP@ $&v(vthrm)
echo pick vps @TEMP@ $&v(vps)
.endc
.end

* Rawtick pick: ring frequency against VCTRL over temperature
* models of the corner, as the sign-off loads them
@HEADER@
.include @ROOT@/build/extracted/rawtick_core.spice
.include @ROOT@/build/xschem/rawtick_shifter.spice
.temp @TEMP@

vreg vreg 0 @VREG@
vthrm vthrm 0 2.3
vctrl vctrl 0 0.3
xcore vreg vthrm vps vctrl 0 ring vreg rawtick_core

* the shifter as the ring's load
vdvdd dvdd 0 1.8
xshifter vreg dvdd 0 ring vreg dvdd enl enl_b clk_raw rawtick_shifter
craw clk_raw 0 20f

.ic v(xcore.n1)=0 v(xcore.n2)=@VREG@

.control
set num_threads=1
foreach control @VCTRL@
  alter vctrl dc = $control
  tran 0.2n 4u
  meas tran high max v(ring) from=2.4u to=4u
  meas tran low min v(ring) from=2.4u to=4u
  let middle = (high + low) / 2
  meas tran first when v(ring)=middle rise=1 from=2.4u
  meas tran last when v(ring)=middle rise=11 from=2.4u
  if length(last) > 0
    let frequency = 10 / (last - first)
    echo pick ring @TEMP@ $control $&frequency
  end
  destroy all
end
.endc
.end

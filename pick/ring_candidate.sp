* Rawtick ring candidates: frequency, duty and starving-device bias against VCTRL
@HEADER@
.include @CORE@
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
save v(vreg) v(ring) v(xcore.ps1) v(xcore.ns1)
save @m.xcore.xmsp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xmsn1.msky130_fd_pr__nfet_01v8[vdsat]
foreach control @VCTRL@
  alter vctrl dc = $control
  tran 0.2n 3.2u
  meas tran high max v(ring) from=2.4u to=3.2u
  meas tran low min v(ring) from=2.4u to=3.2u
  let middle = (high + low) / 2

  * periods counted from 2.4 us: ten if the ring is fast enough, fewer on the slow
  * side of a coarse sweep, none once it has stopped
  let first = -1
  meas tran first when v(ring)=$&middle rise=1 from=2.4u
  let periods = 0
  if high - low > 0.5 * @VREG@
    foreach count 11 3 2
      if periods = 0
        let last = -1
        meas tran last when v(ring)=$&middle rise=$count from=2.4u
        if last > first
          let periods = $count - 1
          let frequency = periods / (last - first)
        end
      end
    end
  end

  if periods = 0
    echo ringrun $control stopped
  else
    * starving devices of stage 1 over the first period
    let second = -1
    meas tran second when v(ring)=$&middle rise=2 from=2.4u
    let vsd = v(vreg) - v(xcore.ps1)
    meas tran vsd_p avg vsd from=$&first to=$&second
    meas tran vdsat_p avg @m.xcore.xmsp1.msky130_fd_pr__pfet_01v8[vdsat] from=$&first to=$&second
    meas tran vds_n avg v(xcore.ns1) from=$&first to=$&second
    meas tran vdsat_n avg @m.xcore.xmsn1.msky130_fd_pr__nfet_01v8[vdsat] from=$&first to=$&second

    * duty from the high time of each counted period
    let high_time = 0
    let rise_time = first
    let index = 0
    while index < periods
      let fall_time = -1
      meas tran fall_time when v(ring)=$&middle fall=1 from=$&rise_time
      let next_rise = -1
      meas tran next_rise when v(ring)=$&middle rise=1 from=$&fall_time
      let high_time = high_time + fall_time - rise_time
      let rise_time = next_rise
      let index = index + 1
    end
    let duty = high_time * frequency / periods
    echo ringrun $control $&frequency $&periods $&duty $&vsd_p $&vdsat_p $&vds_n $&vdsat_n
  end
  destroy all
end
.endc
.end

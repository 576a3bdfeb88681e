* Rawtick ring candidates: frequency against VCTRL, and at the final point duty, supply and starving-device bias
@HEADER@
@MODELS@
.include @RING@
.include @ROOT@/build/xschem/rawtick_shifter.spice
.temp @TEMP@

vreg vreg 0 @VREG@
vctrl vctrl 0 0.3
xr vreg vctrl 0 ring vreg ring

* the shifter as the ring's load
vdvdd dvdd 0 1.8
xshifter vreg dvdd 0 ring vreg dvdd enl enl_b clk_raw rawtick_shifter
craw clk_raw 0 20f

.ic v(xr.n1)=0 v(xr.n2)=@VREG@

.control
set num_threads=1
save v(vreg) v(ring) v(xr.n1) i(vreg) @SAVES@
foreach control @VCTRL@
  alter vctrl dc = $control
  tran 0.2n 2.4u
  meas tran high max v(ring) from=1.6u to=2.4u
  meas tran low min v(ring) from=1.6u to=2.4u
  let middle = (high + low) / 2

  * ten periods from 1.6 us if the ring is fast enough, fewer on the slow side of a
  * first guess, none once it has stopped
  let first = -1
  meas tran first when v(ring)=$&middle rise=1 from=1.6u
  let periods = 0
  if high - low > 0.5 * @VREG@
    foreach count 11 3 2
      if periods = 0
        let last = -1
        meas tran last when v(ring)=$&middle rise=$count from=1.6u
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
    echo ringrun $control $&frequency $&periods
@FINAL@
  end
  destroy all
end
.endc
.end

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
    echo ringduty $&duty

    * VREG's current over the counted periods, bias leg and output stage included
    let supply = -1
    meas tran supply avg i(vreg) from=$&first to=$&last
    echo ringsupply $&supply

    * each starving device of stage 1 when n1 crosses mid-rail on the edge it starves
    let half = @VREG@ / 2
@PROBES@
    rusage everything

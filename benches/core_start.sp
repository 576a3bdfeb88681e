* Rawtick core start: the ring alone, released from a held VCTRL with RUN rising
.param release = 0.2u
.param vctrl_run = 0.171
.csparam release = {release}

* rails and release
vvreg vreg 0 1.5
vvthrm vthrm 0 2.2
vrun run 0 pwl(0 0 {release} 0 {release + 1n} 1.5)
vvctrl vctrl 0 pwl(0 1.5 {release} 1.5 {release + 0.2u} {vctrl_run})

xcore vreg vthrm vps vctrl 0 ring run rawtick_core

* shifter input, one small inverter
cload ring 0 5f

.control
set num_threads=1
save ring vctrl vreg

* the slowest corner runs the held ring near 6 MHz, so ten cycles need about 2 us after the start
tran 0.1n 5.2u
let vhigh = 0.9 * v(vreg)[0]
let vlow = 0.1 * v(vreg)[0]
let vmid = 0.5 * v(vreg)[0]

* a full-swing edge leaves one rail band and reaches the other
meas tran ring_released find v(ring) at=$&release
let low_time = -1
let high_time = -1
if ring_released < vlow
  let low_time = release
else
  meas tran low_time when v(ring)=$&vlow fall=1 from=$&release
end
if ring_released > vhigh
  let high_time = release
else
  meas tran high_time when v(ring)=$&vhigh rise=1 from=$&release
end
let rise_edge = -1
let fall_edge = -1
if low_time > 0
  meas tran rise_edge when v(ring)=$&vhigh rise=1 from=$&low_time
end
if high_time > 0
  meas tran fall_edge when v(ring)=$&vlow fall=1 from=$&high_time
end
let edge = rise_edge
if edge < 0 or (fall_edge > 0 and fall_edge < edge)
  let edge = fall_edge
end

if edge > 0
  let start_us = (edge - release) * 1e6
  echo "start_us = $&start_us"
  let first = -1
  let last = -1
  meas tran first when v(ring)=$&vmid rise=1 from=$&edge
  meas tran last when v(ring)=$&vmid rise=11 from=$&edge
  if first > 0 and last > first
    let freq_mhz = 10 / (last - first) / 1e6
    echo "freq_mhz = $&freq_mhz"
  end
end
.endc
.end

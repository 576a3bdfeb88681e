Regulator loop gain
.include $ROOT/spice/rawtick_trim.spice

* The loop closes inside the block: VREG, RT, feedback, OTA, MP. We break it in RT with Tian's
* double injection at the feedback end. The series voltage source of the probe is applied in its
* Norton form, a current from VREG into feedback equal to the source over R(RT), with R(RT) taken
* from its own operating point. The shunt current goes into feedback.

* supplies and inputs
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Vref vref_source 0 1.2
Rref vref_source vref 10k
Ven en_source 0 {dvdd}
Ren en_source en 1k

xregulator avdd dvdd vss vref en vreg ena ena_b rawtick_regulator

* loop probe
Iseries vreg xregulator.feedback dc 0 ac 0
Ishunt 0 xregulator.feedback dc 0 ac 0

* the blocks on VREG, wired as in rawtick_analog
Xctat avdd vreg vss ena ena_b vthrm vr rawtick_ctat
Xopamp vreg vss vps vr vctrl enb run out out rawtick_opamp
Xcore vreg vthrm vps vctrl vss ring run rawtick_core
Xshifter vreg dvdd vss ring run dvdd enl enl_b clk_raw rawtick_shifter
Cclk_raw clk_raw vss 20f

* ENB low releases VCTRL, so the ring sits at its balanced point with current through every
* stage; ENB high empties the start timer and parks the ring, as at wake
Venb enb vss 0

.control
set num_threads=1
save v(vreg) v(xregulator.feedback)
let results = vector(3)
let index = 0
op
let top_ohm = abs((v(vreg) - v(xregulator.feedback))/@r.xregulator.xrt.rbody[i])
set op_plot = $curplot

* ring at its balanced point, then parked as at wake
while index < 2
  if index = 1
    alter venb dc=1.5
  end

  * series injection, 1 uA standing for 1 uA times R(RT)
  alter @ishunt[acmag]=0
  alter @iseries[acmag]=1e-6
  ac dec 40 100 1g
  set series_plot = $curplot
  let source_v = 1e-6*{$op_plot}.top_ohm
  let vx_series = v(xregulator.feedback)/source_v
  let ix_series = -((v(vreg) - v(xregulator.feedback))/{$op_plot}.top_ohm + 1e-6)/source_v

  * shunt injection
  alter @iseries[acmag]=0
  alter @ishunt[acmag]=1e-6
  ac dec 40 100 1g
  strcmp same_plot $curplot $series_plot
  let grid_match = length(frequency) = length({$series_plot}.frequency)
  let vx_shunt = v(xregulator.feedback)/1e-6
  let ix_shunt = -((v(vreg) - v(xregulator.feedback))/{$op_plot}.top_ohm)/1e-6

  let loop_gain = -1/(1 - 1/(2*({$series_plot}.ix_series*vx_shunt - {$series_plot}.vx_series*ix_shunt) + {$series_plot}.vx_series + ix_shunt))
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  let frequency_hz = real(frequency)
  let points = length(gain_db)
  let unity = -1
  let point = 1
  while point < points
    if gain_db[point - 1] >= 0 and gain_db[point] < 0
      let step = gain_db[point - 1]/(gain_db[point - 1] - gain_db[point])
      let unity = frequency_hz[point - 1]*(frequency_hz[point]/frequency_hz[point - 1])^step
      let phase_at_unity = phase_deg[point - 1] + step*(phase_deg[point] - phase_deg[point - 1])
      break
    end
    let point = point + 1
  end

  * a failed shunt run leaves us in the series plot
  if unity > 0 and $same_plot <> 0 and grid_match
    let results[index] = 180 + phase_at_unity
    if index = 0
      let results[2] = unity/1e6
    end
  else
    let results[index] = -1000
  end
  let index = index + 1
end

if results[0] > -1000 and results[1] > -1000
  let phase_margin = results[0]
  if results[1] < results[0]
    let phase_margin = results[1]
  end
  let unity_mhz = results[2]
  echo "phase_margin_deg = $&phase_margin"
  echo "unity_gain_mhz = $&unity_mhz"
end
.endc
.end

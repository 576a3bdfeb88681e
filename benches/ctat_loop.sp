Ctat buffer loop gain
.include $ROOT/spice/rawtick_trim.spice

* The loop closes inside the block: VTHRM, RTAP, VR, RFB with CFF, FB, input pair, MPO. Only RTAP
* carries it between two ports, so we break it there with Tian's double injection. The series
* voltage source of the probe sits at the VR end of RTAP and is applied in its Norton form, a
* current from VTHRM into VR equal to the source over R(RTAP). R(RTAP) comes from its own
* operating point, so the probe follows the corner and temperature. The shunt current goes into VR.

* supplies and enables
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Vvreg vreg 0 1.5
Vena ena_source 0 {vdd}
Rena ena_source ena 1k
Vena_b ena_b_source 0 0
Rena_b ena_b_source ena_b 1k

xctat avdd vreg vss ena ena_b vthrm vr rawtick_ctat

* loop probe
Iseries vthrm vr dc 0 ac 0
Ishunt 0 vr dc 0 ac 0

* sensor: M1 from VTHRM, M2 in triode, M3 diode, wells as in the core
* M2 is drawn 19 um long, not 20 um, because the ss model bin of W 0.42 L 20 fails its
* parameter check (Pclm < 0) and stops the run.
XM1 vps vps vthrm vthrm sky130_fd_pr__pfet_01v8 L=8 W=50 nf=5 ad=4.35 as=5.22 pd=37.74 ps=45.28 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
XM2 sensor_mid vss vps vps sky130_fd_pr__pfet_01v8 L=19 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XM3 vss vss sensor_mid vps sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* op-amp input gate on VPS, and its input and feedback resistors from VR to VCTRL
XMOPAMP vss vps vss vss sky130_fd_pr__nfet_01v8_lvt L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XRIN opamp_fb vr vss sky130_fd_pr__res_high_po W=0.5 L={l_opamp_input} mult=1 m=1
XRFEEDBACK vctrl opamp_fb vss sky130_fd_pr__res_high_po W=0.5 L={l_opamp_feedback} mult=1 m=1
Vvctrl vctrl 0 0.29

.control
set num_threads=1
save v(vthrm) v(vr)
op
let tap_ohm = abs((v(vthrm) - v(vr))/@r.xctat.xrtap.rbody[i])
set op_plot = $curplot

* series injection, 1 uA standing for 1 uA times R(RTAP)
alter @iseries[acmag]=1e-6
ac dec 40 10 1g
set series_plot = $curplot
let source_v = 1e-6*{$op_plot}.tap_ohm
let vx_series = v(vr)/source_v
let ix_series = -((v(vthrm) - v(vr))/{$op_plot}.tap_ohm + 1e-6)/source_v

* shunt injection
alter @iseries[acmag]=0
alter @ishunt[acmag]=1e-6
ac dec 40 10 1g
strcmp same_plot $curplot $series_plot
let grid_match = length(frequency) = length({$series_plot}.frequency)
let vx_shunt = v(vr)/1e-6
let ix_shunt = -((v(vthrm) - v(vr))/{$op_plot}.tap_ohm)/1e-6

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
  let phase_margin = 180 + phase_at_unity
  let unity_mhz = unity/1e6
  echo "phase_margin_deg = $&phase_margin"
  echo "unity_gain_mhz = $&unity_mhz"
end
.endc
.end

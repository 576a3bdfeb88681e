* Rawtick period jitter, an estimate from .noise: the control path and the ring's starving devices
.include $ROOT/spice/rawtick_trim.spice
.include $ROOT/spice/rawtick_analog.spice

* supplies and sources (VREF's source is the noise input and sets only inoise)
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 dc 1.2 ac 1
rref vref_source vref 10k
venable enable_source 0 {dvdd}
renable enable_source aen 1k
vgate gate_source 0 {dvdd}
rgate gate_source gate_en 1k

xanalog avdd dvdd 0 vref aen gate_en clk_raw clk rawtick_analog

* next stage
xload clk 0 0 dvdd dvdd clk_next sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
cnext clk_next 0 5f

* The chain's ring is parked with N1 held low. Left free, .noise linearises it at its metastable
* point, where its loop gain peaks VCTRL's noise near 1 MHz (tt, extracted core, 10 Hz to
* 12.5 MHz: 1.83 mV rms free against 0.30 mV parked).
vpark xanalog.xcore.n1 0 0

* A cold or skewed corner finds no operating point from ngspice's own guess
.nodeset v(xanalog.vreg)=1.5 v(xanalog.xctat.vct)=1.08 v(xanalog.vthrm)=2.22 v(xanalog.vr)=2.2
.nodeset v(xanalog.vps)=1.28 v(xanalog.vctrl)=0.17 v(xanalog.run)=1.5

* Period probe in ps: each gain is the period's slope on one node with the other two held, so
* the noise that VCTRL, VREG and VBN share adds with its sign and VBN's own noise adds once
eperiod_ctrl period_ctrl 0 xanalog.vctrl 0 0
eperiod_reg period_reg period_ctrl xanalog.vreg 0 0
eperiod_bias period period_reg xanalog.xcore.vbn 0 0

* Ring replicas on ideal rails at the chain's operating point, one at rest and one for each slope.
* VBN is held on every replica, because a free one drifts for microseconds after the kick (the
* period still moved 4 % between 0.3 and 0.7 us at tt). Held, the replica at rest runs at
* 25.39 MHz at tt against the freq bench's 25.48 MHz.
vring_thrm ring_vthrm 0 2.2
vring_run ring_run 0 1.5

vbase_reg base_vreg 0 1.5
vbase_ctrl base_vctrl 0 0.17
vbase_bias xbase.vbn 0 0.7
xbase base_vreg ring_vthrm base_vps base_vctrl 0 base_out ring_run rawtick_core
cbase base_out 0 5f

vctrl_reg ctrl_vreg 0 1.5
vctrl_ctrl ctrl_vctrl 0 0.17
vctrl_bias xctrl.vbn 0 0.7
xctrl ctrl_vreg ring_vthrm ctrl_vps ctrl_vctrl 0 ctrl_out ring_run rawtick_core
cctrl ctrl_out 0 5f

vreg_reg reg_vreg 0 1.5
vreg_ctrl reg_vctrl 0 0.17
vreg_bias xreg.vbn 0 0.7
xreg reg_vreg ring_vthrm reg_vps reg_vctrl 0 reg_out ring_run rawtick_core
creg reg_out 0 5f

vbias_reg bias_vreg 0 1.5
vbias_ctrl bias_vctrl 0 0.17
vbias_bias xbias.vbn 0 0.7
xbias bias_vreg ring_vthrm bias_vps bias_vctrl 0 bias_out ring_run rawtick_core
cbias bias_out 0 5f

* kick
.ic v(xbase.n1)=0 v(xbase.n2)=1.5 v(xctrl.n1)=0 v(xctrl.n2)=1.5
.ic v(xreg.n1)=0 v(xreg.n2)=1.5 v(xbias.n1)=0 v(xbias.n2)=1.5

* starving devices alone, drains held at their mid-edge voltage, read at 1 V per A
vstarve_p_source starve_p_source 0 1.5
vstarve_p_gate starve_p_gate 0 0.17
vstarve_p_drain starve_p_drain 0 1.3
* sized as the ring's starving PMOS
xstarve_p starve_p_drain starve_p_gate starve_p_source starve_p_source sky130_fd_pr__pfet_01v8
+ L=14 W=3.75 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
hstarve_p starve_p_current 0 vstarve_p_drain 1

vstarve_n_gate starve_n_gate 0 0.7
vstarve_n_drain starve_n_drain 0 0.1
* sized as the ring's starving NMOS
xstarve_n starve_n_drain starve_n_gate 0 0 sky130_fd_pr__nfet_01v8
+ L=14 W=3.75 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
hstarve_n starve_n_current 0 vstarve_n_drain 1

* The header leaves the solver to ngspice, and ngspice 45 refuses .noise under KLU with an error
* that voids the run, so the default solver is asked for by name. The log shows "Using SPARSE 1.3"
* before each analysis.
.options sparse

.control
set num_threads=1
set sqrnoise

* chain at rest, ring parked
op
let chain_vreg = v(xanalog.vreg)
let chain_vctrl = v(xanalog.vctrl)
let chain_vthrm = v(xanalog.vthrm)
let chain_vbias = v(xanalog.xcore.vbn)
echo "op_vreg_v = $&chain_vreg"
echo "op_vctrl_v = $&chain_vctrl"
echo "op_vbn_v = $&chain_vbias"
set chain_vreg_value = "$&chain_vreg"
set chain_vctrl_value = "$&chain_vctrl"
set chain_vbias_value = "$&chain_vbias"

* The slopes are one-sided. VBN's step is small because it moves the period about 20 times
* more per volt than VCTRL or VREG (tt, extracted core).
set ctrl_step = 10e-3
set reg_step = 10e-3
set bias_step = 2e-3
let ctrl_up = chain_vctrl + $ctrl_step
let reg_up = chain_vreg + $reg_step
let bias_up = chain_vbias + $bias_step
alter vring_thrm dc = $&chain_vthrm
alter vring_run dc = $&chain_vreg
foreach ring base ctrl reg bias
  alter v{$ring}_reg dc = $&chain_vreg
  alter v{$ring}_ctrl dc = $&chain_vctrl
  alter v{$ring}_bias dc = $&chain_vbias
end
alter vctrl_ctrl dc = $&ctrl_up
alter vreg_reg dc = $&reg_up
alter vbias_bias dc = $&bias_up

* periods from rise 8, once the kick has died out
tran 0.4n 0.9u
let middle = $chain_vreg_value / 2
foreach ring base ctrl reg bias
  let {$ring}_first = -1
  let {$ring}_last = -1
  meas tran {$ring}_first when v(x{$ring}.n1)=$&middle rise=8
  meas tran {$ring}_last when v(x{$ring}.n1)=$&middle rise=18
end
let period = (base_last - base_first) / 10
let slope_ctrl = ((ctrl_last - ctrl_first) / 10 - period) / $ctrl_step
let slope_reg = ((reg_last - reg_first) / 10 - period) / $reg_step
let slope_bias = ((bias_last - bias_first) / 10 - period) / $bias_step
let ring_freq_mhz = 1e-6 / period
let dt_dvctrl_ps_per_mv = slope_ctrl * 1e9
let dt_dvreg_ps_per_mv = slope_reg * 1e9
let dt_dvbn_ps_per_mv = slope_bias * 1e9
echo "ring_freq_mhz = $&ring_freq_mhz"
echo "dt_dvctrl_ps_per_mv = $&dt_dvctrl_ps_per_mv"
echo "dt_dvreg_ps_per_mv = $&dt_dvreg_ps_per_mv"
echo "dt_dvbn_ps_per_mv = $&dt_dvbn_ps_per_mv"

* starving devices' drains in mid edge, on stage 3 (N1 has the kicker and N5 two loads)
let rise_time = -1
let fall_time = -1
meas tran rise_time when v(xbase.n3)=$&middle rise=1 from=$&base_first
meas tran fall_time when v(xbase.n3)=$&middle fall=1 from=$&base_first
meas tran drain_p find v(xbase.ps3) at=$&rise_time
meas tran drain_n find v(xbase.ns3) at=$&fall_time
let slope_ctrl_ps = slope_ctrl * 1e12
let slope_reg_ps = slope_reg * 1e12
let slope_bias_ps = slope_bias * 1e12
let band_high = 0.5 / period
set period_value = "$&period"
set band_high_value = "$&band_high"
set slope_ctrl_value = "$&slope_ctrl_ps"
set slope_reg_value = "$&slope_reg_ps"
set slope_bias_value = "$&slope_bias_ps"
alter vstarve_p_source dc = $chain_vreg_value
alter vstarve_p_gate dc = $chain_vctrl_value
alter vstarve_p_drain dc = $&drain_p
alter vstarve_n_gate dc = $chain_vbias_value
alter vstarve_n_drain dc = $&drain_n

* Band of one period: up to half the clock frequency, and down to 1 kHz, so that the jitter is
* that of a 1 ms record (25,000 cycles) and slower wander belongs to the frequency rows. From
* 10 Hz the control part grows by 0.2 ps at tt.
set band_low = 1e3
set band_high = $band_high_value
alter eperiod_ctrl gain = $slope_ctrl_value
alter eperiod_reg gain = $slope_reg_value
alter eperiod_bias gain = $slope_bias_value

* control path
noise v(period) vref_source dec 20 $band_low $band_high
set control_value = "$&onoise_total"
setplot previous
let lowest = vecmin(onoise_spectrum)
let average = mean(onoise_spectrum)
set control_lowest_value = "$&lowest"
set control_mean_value = "$&average"

* VCTRL, with each device's share. The op-amp's feedback resistor shows that res_high_po makes
* noise here (2.3 % of VCTRL's noise power at tt).
noise v(xanalog.vctrl) vref_source dec 20 $band_low $band_high 1
let share = onoise_total_r.xanalog.xopamp.xrfb.rbody / onoise_total
set vctrl_value = "$&onoise_total"
set rfb_share_value = "$&share"

noise v(xanalog.vreg) vref_source dec 20 $band_low $band_high
set vreg_value = "$&onoise_total"

noise v(xanalog.xcore.vbn) vref_source dec 20 $band_low $band_high
set vbn_value = "$&onoise_total"

noise v(xanalog.vps) vref_source dec 20 $band_low $band_high
set vps_value = "$&onoise_total"

* starving devices: drain current, and its noise white at the band's top and 1/f below it
op
let current = abs(vstarve_p_drain#branch)
set current_p_value = "$&current"
let current = abs(vstarve_n_drain#branch)
set current_n_value = "$&current"
foreach device p n
  noise v(starve_{$device}_current) vref_source dec 20 $band_low $band_high
  setplot previous
  let white = onoise_spectrum[length(onoise_spectrum) - 1]
  let flicker = (onoise_spectrum[0] - white) * $band_low * ln($band_high / $band_low)
  set white_{$device}_value = "$&white"
  set flicker_{$device}_value = "$&flicker"
end

* parts
let control_ps2 = $control_value
let control_lowest = $control_lowest_value
let control_mean = $control_mean_value
let vctrl_v2 = $vctrl_value
let vreg_v2 = $vreg_value
let vbn_v2 = $vbn_value
let vps_v2 = $vps_value
let rfb_share = $rfb_share_value
let current_p = $current_p_value
let current_n = $current_n_value
let white_p = $white_p_value
let white_n = $white_n_value
let flicker_p = $flicker_p_value
let flicker_n = $flicker_n_value

* Each edge integrates its starving device's white noise over its share of the period,
* t = T / 10, as sigma^2 = S t / 2 / I^2. A period holds the ring's five rising and five falling
* edges and the output stage's rising edge at each end. Flicker below the band's top moves each
* ring edge as a slow change of its current, t^2 S / I^2, and moves both ends alike at the
* output stage. The share is not taken from mid-swing delays, because at 125 C a stage's output
* can cross mid-swing before its input does (fast corner, stage 1, by 0.9 ns).
let edge_time = $period_value / 10
let edge_p = edge_time * white_p / 2 / current_p^2
let edge_n = edge_time * white_n / 2 / current_n^2
let slow_p = edge_time^2 * flicker_p / current_p^2
let slow_n = edge_time^2 * flicker_n / current_n^2
let ring_s2 = 5 * (edge_p + edge_n + slow_p + slow_n) + 2 * edge_p

* figures
let control_jitter_ps = sqrt(control_ps2)
let ring_jitter_ps = sqrt(ring_s2) * 1e12
let period_jitter_ps = sqrt(control_ps2 + ring_s2 * 1e24)
let vctrl_noise_uv = sqrt(vctrl_v2) * 1e6
let vreg_noise_uv = sqrt(vreg_v2) * 1e6
let vbn_noise_uv = sqrt(vbn_v2) * 1e6
let vps_noise_uv = sqrt(vps_v2) * 1e6
let rfb_noise_share_pct = rfb_share * 100

* The kit's fully-on nfet_g5v0d10v5 makes negative noise, so a sum can come out zero, negative or
* nan. At tt the regulator's enable driver XMO2 gives -9e-10 ps^2 of the control part's 2346,
* but every part must be positive and finite, or the missing vector below stops the run.
let healthy = 1
foreach part control_ps2 control_lowest control_mean vctrl_v2 vreg_v2 vbn_v2 vps_v2 rfb_share white_p white_n flicker_p flicker_n current_p current_n ring_s2
  if $part > 0 and $part < 1e30
  else
    echo "$part is not positive and finite"
    let healthy = 0
  end
end
if healthy = 0
  let period_jitter_ps = noise_estimate_not_positive_and_finite
end

if healthy = 1
  echo "control_jitter_ps = $&control_jitter_ps"
  echo "ring_jitter_ps = $&ring_jitter_ps"
  echo "vctrl_noise_uv = $&vctrl_noise_uv"
  echo "vreg_noise_uv = $&vreg_noise_uv"
  echo "vbn_noise_uv = $&vbn_noise_uv"
  echo "vps_noise_uv = $&vps_noise_uv"
  echo "rfb_noise_share_pct = $&rfb_noise_share_pct"
  echo "period_jitter_ps = $&period_jitter_ps"
end
.endc
.end

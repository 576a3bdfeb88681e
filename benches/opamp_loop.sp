Rawtick op-amp loop gain with its feedback network, the sensor and the starving gates, from the regulator and ctat

.include $ROOT/spice/rawtick_trim.spice

* supplies, reference and enable as in the macro
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vref_source vref_source 0 1.2
Rref vref_source vref 10k
Venable enable_source 0 {dvdd}
Renable enable_source enl 1k

* VREG from the regulator, VTHRM and VR from the ctat, VPS from the core's sensor
Xregulator avdd dvdd 0 vref enl vreg ena ena_b rawtick_regulator
Xctat avdd vreg 0 ena ena_b vthrm vr rawtick_ctat
Vsupply vreg opamp_vreg 0
Cwire_vreg vreg 0 80f
Cwire_vthrm vthrm 0 30f
Cwire_vr vr 0 30f

* The core's RUN is held low, so its start kick parks the ring with n1 high. VCTRL then
* sees the six starving gates with the ring nodes at the rails, a linear load.
Xcore vreg vthrm vps vctrl 0 ring 0 rawtick_core

* ENB held low by a DVDD inverter
XEP enb enl dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XEN enb enl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Op-amp with the loop opened between OUT and FB
Xopamp opamp_vreg 0 vps vr vctrl enb run out fb rawtick_opamp
Vinject fb out dc 0 ac 1
Iinject 0 out dc 0 ac 0

* RUN into the shifter's first gate
XRP run_b run vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRN run_b run 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vctrl out fb vps vr vreg vthrm run i(vinject) i(vsupply)
op
let supply_current = 1e6 * i(vsupply)
let running = v(run) gt 1.2
echo "vctrl_v = $&v(vctrl)"
echo "vps_v = $&v(vps)"
echo "vreg_v = $&v(vreg)"
echo "opamp_current_ua = $&supply_current"

* Tian's method: one run with the series voltage, one with the shunt current
ac dec 40 100 1e9
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 100 1e9
let voltage_ratio = -ac1.v(out) / ac1.v(fb)
let load_current = -ac2.i(vinject)
let current_ratio = (1 - load_current) / load_current
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let margin = 180 + 180 / pi * cph(loop)

* No figure unless the op-amp runs and the gain crosses 0 dB
let crossover = -1
meas ac crossover when loop_db=0 fall=1
let phase_margin = -1000
meas ac phase_margin find margin at=crossover
if crossover gt 0 and phase_margin gt -1000 and op1.running
  let crossover_mhz = crossover / 1e6
  let gain_db = loop_db[0]
  echo "dc_loop_gain_db = $&gain_db"
  echo "crossover_mhz = $&crossover_mhz"
  echo "phase_margin_deg = $&phase_margin"
end
.endc
.end

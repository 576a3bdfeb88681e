Rawtick op-amp loop gain with its feedback network, the sensor and the starving gates

.include $ROOT/spice/rawtick_trim.spice

* Supplies
Vreg vreg 0 1.5
Vsupply vreg opamp_vreg 0
Vdvdd dvdd 0 {dvdd}
Vring ring_rail 0 1.0

* ENB held low by a DVDD inverter
XEP enb dvdd dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XEN enb dvdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* VTHRM of 2.3 V at 27 C with the ctat's -2.8 mV/K, from a Norton source
Ithrm 0 vthrm 1m
Rthrm vthrm 0 2.3k tc1=-1.217e-3

* Sensor M1 to M3 as in the core
* M2 is drawn 19.9 um long because the ss model fails to load at W=0.42 L=20 (Pclm not positive).
XM1 vps vps vthrm vthrm sky130_fd_pr__pfet_01v8 L=8 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 sensor_mid 0 vps vps sky130_fd_pr__pfet_01v8 L=19.9 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 0 0 sensor_mid vps sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* VR tap of the ctat string
XRtap vr vthrm 0 sky130_fd_pr__res_high_po W=0.5 L={l_buffer_tap} mult=1 m=1
XRfeedback buffer_fb vr 0 sky130_fd_pr__res_high_po W=0.5 L={l_buffer_feedback} mult=1 m=1
XRground 0 buffer_fb 0 sky130_fd_pr__res_high_po W=0.5 L={l_buffer_ground} mult=1 m=1

* Op-amp with the loop opened between OUT and FB
Xopamp opamp_vreg 0 vps vr vctrl enb run out fb rawtick_opamp
Vinject fb out dc 0 ac 1
Iinject 0 out dc 0 ac 0

* Six starving gates on VCTRL
XS1 ring_rail vctrl vreg vreg sky130_fd_pr__pfet_01v8 L=14 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XS2 ring_rail vctrl vreg vreg sky130_fd_pr__pfet_01v8 L=14 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XS3 ring_rail vctrl vreg vreg sky130_fd_pr__pfet_01v8 L=14 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XS4 ring_rail vctrl vreg vreg sky130_fd_pr__pfet_01v8 L=14 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XS5 ring_rail vctrl vreg vreg sky130_fd_pr__pfet_01v8 L=14 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XS6 ring_rail vctrl vreg vreg sky130_fd_pr__pfet_01v8 L=14 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* RUN into the shifter's first gate
XRP run_b run vreg vreg sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRN run_b run 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save vctrl out fb vps vr run i(vinject) i(vsupply)
op
let supply_current = 1e6 * i(vsupply)
let running = v(run) gt 1.2
echo "vctrl_v = $&v(vctrl)"
echo "vps_v = $&v(vps)"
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

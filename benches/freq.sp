* Rawtick frequency bench: analog level enabled, started from the operating point with one ring node kicked
.include $ROOT/spice/rawtick_trim.spice
.include $ROOT/spice/rawtick_analog.spice

* supplies and sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 1.2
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

* kick
.ic v(xanalog.xcore.n1)=0 v(xanalog.xcore.n2)=1.5

.control
set num_threads=1
save clk dvdd xanalog.xctat.vct xanalog.vreg xanalog.vthrm xanalog.vr xanalog.vps xanalog.vctrl vavdd#branch vdvdd#branch

op
let vreg = v(xanalog.vreg)
let vctrl = v(xanalog.vctrl)
let overdrive = vreg - vctrl - abs(@m.xanalog.xcore.xmsp1.msky130_fd_pr__pfet_01v8[vth])
echo "op_vreg_v = $&vreg"
echo "op_vct_v = $&v(xanalog.xctat.vct)"
echo "op_vthrm_v = $&v(xanalog.vthrm)"
echo "op_vr_v = $&v(xanalog.vr)"
echo "op_vps_v = $&v(xanalog.vps)"
echo "op_vctrl_v = $&vctrl"
echo "op_overdrive_v = $&overdrive"

* VBN and the op-amp take about 2 us to settle once the ring runs
tran 0.15n 3.6u
let threshold = v(dvdd)[0] / 2
let first = -1
let last = -1
meas tran first when v(clk)=$&threshold rise=1 from=2u
meas tran last when v(clk)=$&threshold rise=31 from=2u
if first > 0 and last > first
  let freq_mhz = 30 / (last - first) / 1e6
  meas tran run_vctrl avg v(xanalog.vctrl) from=$&first to=$&last
  echo "freq_mhz = $&freq_mhz"
  echo "run_vctrl_v = $&run_vctrl"
end
.endc
.end

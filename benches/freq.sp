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

* A cold or skewed corner finds no operating point from ngspice's own guess
.nodeset v(xanalog.vreg)=1.5 v(xanalog.xctat.vct)=1.08 v(xanalog.vthrm)=2.22 v(xanalog.vr)=2.2
.nodeset v(xanalog.vps)=1.28 v(xanalog.vctrl)=0.17 v(xanalog.run)=1.5

.control
set num_threads=1
save clk dvdd xanalog.xctat.vct xanalog.vreg xanalog.vthrm xanalog.vr xanalog.vps xanalog.vctrl vavdd#branch vdvdd#branch

* VBN and the op-amp take about 2 us to settle once the ring runs; 1.8 us more holds 31 cycles
* down to 17 MHz, below the slowest sign-off point (20.8 MHz, sf at -40 C)
tran 0.15n 3.8u
let threshold = v(dvdd)[0] / 2
let first = -1
let last = -1
meas tran first when v(clk)=$&threshold rise=1 from=2u
meas tran last when v(clk)=$&threshold rise=31 from=2u
if first > 0 and last > first
  let freq_mhz = 30 / (last - first) / 1e6
  meas tran run_vreg avg v(xanalog.vreg) from=$&first to=$&last
  meas tran run_vct avg v(xanalog.xctat.vct) from=$&first to=$&last
  meas tran run_vthrm avg v(xanalog.vthrm) from=$&first to=$&last
  meas tran run_vr avg v(xanalog.vr) from=$&first to=$&last
  meas tran run_vps avg v(xanalog.vps) from=$&first to=$&last
  meas tran run_vctrl avg v(xanalog.vctrl) from=$&first to=$&last
  echo "freq_mhz = $&freq_mhz"
  echo "run_vreg_v = $&run_vreg"
  echo "run_vct_v = $&run_vct"
  echo "run_vthrm_v = $&run_vthrm"
  echo "run_vr_v = $&run_vr"
  echo "run_vps_v = $&run_vps"
  echo "run_vctrl_v = $&run_vctrl"
end
.endc
.end

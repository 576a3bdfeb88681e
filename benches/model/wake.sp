* Rawtick model block: the analog part woken by ANALOG_EN, with the gate closed
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rawtick_trim.spice
.include @ROOT@/spice/rawtick_analog.spice

.param t_wake = 0.1u

* supplies and sources
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_source 0 1.2
rref vref_source vref 10k
venable enable_source 0 pwl(0 0 {t_wake} 0 {t_wake + 1n} {dvdd})
renable enable_source aen 1k
vgate gate_source 0 0
rgate gate_source gate_en 1k

xanalog avdd dvdd 0 vref aen gate_en clk_raw clk rawtick_analog

* next stage
xload clk 0 0 dvdd dvdd clk_next sky130_fd_sc_hd__clkbuf_4
cload clk 0 50f
cnext clk_next 0 5f

.control
set num_threads=1
save aen clk_raw dvdd xanalog.vreg xanalog.run xanalog.vctrl vavdd#branch vdvdd#branch

* the slowest corner, slow, releases near 3.6 us and its ring starts near 4.7 us; the
* 0.9 us after that cover most of its settling
tran 0.15n 5.6u
let threshold = v(dvdd)[0] / 2
meas tran enable when v(aen)=$&threshold rise=1
meas tran release when v(xanalog.run)=0.75 rise=1
meas tran vreg_held find v(xanalog.vreg) at=$&release
let vreg_95 = 0.95 * vreg_held
meas tran vreg_up when v(xanalog.vreg)=$&vreg_95 rise=1
let vctrl_1e = @VCTRL@ + (vreg_held - @VCTRL@) / exp(1)
meas tran vctrl_settle when v(xanalog.vctrl)=$&vctrl_1e fall=1 from=$&release
let vreg_rise = vreg_up - enable
let timer = release - vreg_up
let settle = vctrl_settle - release
echo "wake vreg_rise $&vreg_rise"
echo "wake timer $&timer"
echo "wake vctrl_settle $&settle"

* CLK_RAW after release, from which the model takes its start and the frequency's
* settling. The first rise can be a lone pulse, passed as RUN opens the shifter.
let first_fall = -1
meas tran first_fall when v(clk_raw)=$&threshold fall=1 from=$&release
let since_release = first_fall - release
echo "wake fall_1 $&since_release"
let edge = 1
let count = 0
while edge <= 40
  let rise = -1
  meas tran rise when v(clk_raw)=$&threshold rise=$&edge from=$&release
  if rise > 0
    let since_release = rise - release
    echo "wake rise_$&edge $&since_release"
    let count = edge
  end
  let edge = edge + 1
end

* current while the ring runs, over the last ten cycles
let from_edge = count - 10
meas tran window_start when v(clk_raw)=$&threshold rise=$&from_edge from=$&release
meas tran window_end when v(clk_raw)=$&threshold rise=$&count from=$&release
let supply = -(i(vavdd) + i(vdvdd))
meas tran running_current avg supply from=$&window_start to=$&window_end
echo "wake current $&running_current"
.endc
.end

* Rawtick model block: the analog part and the sequencer's kit cells, each off on its own supplies
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rawtick_trim.spice
.include @ROOT@/spice/rawtick_analog.spice
.include @ROOT@/build/sequencer/rawtick_sequencer_cells.spice

* analog part, ANALOG_EN and GATE_EN low
vanalog_avdd analog_avdd 0 {vdd}
vanalog_dvdd analog_dvdd 0 {dvdd}
vref_source vref_source 0 1.2
rref vref_source vref 10k
renable aen 0 1k
rgate gate_en 0 1k
xanalog analog_avdd analog_dvdd 0 vref aen gate_en clk_raw clk rawtick_analog
cload clk 0 50f

* sequencer, reset once and left with EN low and CLK_RAW low
vlogic_dvdd logic_dvdd 0 {dvdd}
vrst_source rst_source 0 pwl(0 0 0.1u 0 0.101u {dvdd})
rrst rst_source rst_n 1k
ren en 0 1k
rclk clock 0 1k
xsequencer logic_dvdd 0 en rst_n clock ready gate_en_logic analog_en_logic rawtick_sequencer
cready ready 0 20f

.control
set num_threads=1
save vanalog_avdd#branch vanalog_dvdd#branch vlogic_dvdd#branch
tran 1n 1u
let analog = -(i(vanalog_avdd) + i(vanalog_dvdd))
let logic = -i(vlogic_dvdd)
meas tran analog_off avg analog from=0.5u to=1u
meas tran logic_off avg logic from=0.5u to=1u
echo "off analog $&analog_off"
echo "off logic $&logic_off"
.endc
.end

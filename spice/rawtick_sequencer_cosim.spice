* Rawtick sequencer, RTL in d_cosim (Verilator library built by make sequencer-cosim)

.subckt rawtick_sequencer DVDD VSS EN RST_N CLK_RAW READY GATE_EN ANALOG_EN

* Inputs to digital
aadc [EN RST_N CLK_RAW] [en_digital rst_n_digital clk_digital] sequencer_adc

* RTL
* Pins go MSB first into the wrapper's vectors: inputs = {en, rst_n, clk} and
* outputs = {ready, gate_en, analog_en}.
acosim [en_digital rst_n_digital clk_digital] [ready_digital gate_en_digital analog_en_digital] sequencer_rtl

* Outputs to DVDD levels
adac [ready_digital gate_en_digital analog_en_digital] [ready_analog gate_en_analog analog_en_analog] sequencer_dac

* Output buffers
* Kit buffers give the outputs a real drive and real edges instead of the bridge's ideal source.
Xbuffer_ready ready_analog VSS VSS DVDD DVDD READY sky130_fd_sc_hd__buf_2
Xbuffer_gate_en gate_en_analog VSS VSS DVDD DVDD GATE_EN sky130_fd_sc_hd__buf_2
Xbuffer_analog_en analog_en_analog VSS VSS DVDD DVDD ANALOG_EN sky130_fd_sc_hd__buf_2

.model sequencer_adc adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)
.model sequencer_rtl d_cosim(simulation="$ROOT/build/sequencer/rawtick_sequencer_cosim.so" delay=100p)
.model sequencer_dac dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=200p t_fall=200p)

.ends rawtick_sequencer

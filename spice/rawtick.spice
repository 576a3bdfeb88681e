* Rawtick macro: analog level and sequencer

.subckt rawtick AVDD DVDD VSS VREF EN RST_N CLK READY
xanalog AVDD DVDD VSS VREF ANALOG_EN GATE_EN CLK_RAW CLK rawtick_analog
xsequencer DVDD VSS EN RST_N CLK_RAW READY GATE_EN ANALOG_EN rawtick_sequencer
.ends

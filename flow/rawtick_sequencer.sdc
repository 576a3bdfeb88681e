# CLK_RAW from the level shifter
# The band's fastest period is 36.36 ns (27.5 MHz), but the extracted core still reaches
# 29.6 MHz at the fast corner (frequency_corners in the CI sign-off), so we time at 30 ns.
create_clock -name CLK_RAW -period 30 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks CLK_RAW]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Asynchronous inputs
# EN enters the two-flop synchroniser and reaches analog_en through gates alone.
set_false_path -from [get_ports en]

# RST_N is released at any time. Every flop but the first synchroniser stage then holds
# its reset value at D, so only that stage can go metastable, and the second one catches it.
set_false_path -from [get_ports rst_n]

# Outputs
# gate_en and analog_en are captured by the latches in rawtick_gate and rawtick_shifter,
# which close on the next rising CLK_RAW edge. ready leaves the macro as gate_en does.
set_output_delay -max 1.0 -clock CLK_RAW [all_outputs]
set_output_delay -min 0.0 -clock CLK_RAW [all_outputs]
set_load 0.05 [all_outputs]

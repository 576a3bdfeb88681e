* Generated file: written by scripts/pick_resistors.tcl from runs/pick.csv; make pick rewrites it
* res_high_po lengths in um, all at W = 0.5 um
.param l_ctat_top = 181.17
.param l_ctat_bottom = 157.69
.param l_buffer_tap = 2.00
.param l_buffer_feedback = 322.77
.param l_buffer_ground = 311.02
.param l_opamp_input = 278.00
.param l_opamp_feedback = 333.81

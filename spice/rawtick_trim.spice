* Generated file: written by scripts/pick_resistors.tcl from runs/pick.csv; make pick rewrites it
* res_high_po lengths in um, all at W = 0.5 um
.param l_ctat_top = 223.09
.param l_ctat_bottom = 117.91
.param l_buffer_tap = 12.78
.param l_buffer_feedback = 351.18
.param l_buffer_ground = 275.04
.param l_opamp_input = 278.00
.param l_opamp_feedback = 333.60

* Generated file: written by scripts/pick_resistors.tcl from runs/pick.csv; make pick rewrites it
* res_high_po lengths in um, all at W = 0.5 um
.param l_ctat_top = 193.90
.param l_ctat_bottom = 144.99
.param l_buffer_tap = 2.00
.param l_buffer_feedback = 334.41
.param l_buffer_ground = 299.43
.param l_opamp_input = 278.00
.param l_opamp_feedback = 350.55

* Generated file: written by scripts/pick_resistors.tcl from runs/pick.csv; make pick rewrites it
* res_high_po lengths in um, all at W = 2.0 um
.param l_ctat_top = 860.52
.param l_ctat_bottom = 539.01
.param l_buffer_tap = 2.00
.param l_buffer_feedback = 1453.89
.param l_buffer_ground = 1167.41
.param l_opamp_input = 1146.00
.param l_opamp_feedback = 1444.28

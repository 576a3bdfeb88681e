* Generated file: first values before scripts/pick_resistors.tcl has run; make pick rewrites it
* Picked res_high_po lengths in um, all at W = 0.5 um
.param l_ctat_top = 195
.param l_ctat_bottom = 146
.param l_buffer_tap = 17
.param l_buffer_feedback = 340
.param l_buffer_ground = 282
.param l_opamp_input = 278
.param l_opamp_feedback = 333

# Rawtick core layout, drawn by coordinates in Magic and written to build/layout

# device sizes
set starve_w 3.75
set starve_pl 14.0
set starve_nl 14.0
set starve_nf 1
set bias_nf 2
set inv_pw {6 6 6 6 6 4}
set inv_nw {3 3 3 3 3 2}
set inv_pl 0.35
set inv_nl 0.35
# pfetlvt and nfetlvt for the lvt ring
set inv_ptype pfet
set inv_ntype nfet
set kick_w 0.42
set kick_l 0.15
set kick_type pfet
set sensor_w 3.75
set sensor_l 10.0
set sensor_nf 12
set m2_w 0.42
set m2_l 19.9
set m3_w 0.42
set m3_l 4.0

# drawing rules
set gap 1.0
set pitch [expr {$starve_w + $gap}]
set sd 0.29
set tap 0.45
set well_space 1.35
set left -1.5

proc um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc port_label {name x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c metal1
    port make
}

# contact from li up to metal1, enclosed by metal
proc li_m1 {x0 y0 x1 y1} {
    rect mcon $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
}

proc m1_m2 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
}

# finger with current along y, contacts across both ends
proc finger {x y w l diff cont gate} {
    global sd
    set top [expr {$y + 2 * $sd + $l}]
    rect $diff $x $y [expr {$x + $w}] $top
    rect $gate $x [expr {$y + $sd}] [expr {$x + $w}] [expr {$y + $sd + $l}]
    rect $cont [expr {$x + 0.14}] [expr {$y + 0.06}] [expr {$x + $w - 0.14}] [expr {$y + 0.23}]
    rect $cont [expr {$x + 0.14}] [expr {$top - 0.23}] [expr {$x + $w - 0.14}] [expr {$top - 0.06}]
}

# device with current along x, source on the left
proc across {x y w l diff cont gate} {
    global sd
    rect $diff $x $y [expr {$x + 2 * $sd + $l}] [expr {$y + $w}]
    rect $gate [expr {$x + $sd}] $y [expr {$x + $sd + $l}] [expr {$y + $w}]
    rect $cont [expr {$x + 0.06}] [expr {$y + 0.06}] [expr {$x + 0.23}] [expr {$y + $w - 0.06}]
    rect $cont [expr {$x + $sd + $l + 0.06}] [expr {$y + 0.06}] [expr {$x + $sd + $l + 0.23}] [expr {$y + $w - 0.06}]
}

# gate contact on a poly pad, landing on metal1
proc gate_pad {x y} {
    rect poly [expr {$x - 0.08}] [expr {$y - 0.165}] [expr {$x + 0.35}] [expr {$y + 0.165}]
    rect pc $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.08}] [expr {$y - 0.085}] [expr {$x + 0.25}] [expr {$y + 0.085}]
    li_m1 $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
}

drc off
cellname rename (UNNAMED) rawtick_core

# columns of the starving rows, dummies at both ends
set order dummy
foreach stage {1 2 3} {lappend order {*}[lrepeat $starve_nf $stage]}
lappend order {*}[lrepeat $bias_nf bias]
foreach stage {4 5 6} {lappend order {*}[lrepeat $starve_nf $stage]}
lappend order dummy
set columns [llength $order]
set row_right [expr {($columns - 1) * $pitch + $starve_w}]
set first_real $pitch
set last_real [expr {($columns - 2) * $pitch + $starve_w}]
foreach stage {1 2 3 4 5 6} {
    set stage_x($stage) [expr {[lsearch $order $stage] * $pitch}]
}
set bias_x [expr {[lsearch $order bias] * $pitch}]

# heights of the rows, bottom up
set inv_ph [tcl::mathfunc::max {*}$inv_pw]
set inv_nh [tcl::mathfunc::max {*}$inv_nw]
set nrow_y [expr {$tap + 0.3}]
set nrow_top [expr {$nrow_y + 2 * $sd + $starve_nl}]
set nswitch_y [expr {$nrow_top + 0.6}]
set nswitch_top [expr {$nswitch_y + $inv_nh}]
set pad_y [expr {$nswitch_top + 0.7}]
set well_edge $pad_y
set pswitch_y [expr {$nswitch_top + 1.4}]
set pswitch_top [expr {$pswitch_y + $inv_ph}]
set prow_y [expr {$pswitch_top + 0.6}]
set prow_top [expr {$prow_y + 2 * $sd + $starve_pl}]
set vreg_tap_y [expr {$prow_top + 0.3}]
set vreg_well_top [expr {$vreg_tap_y + $tap + 0.18}]
set sensor_y [expr {$vreg_well_top + $well_space + 0.18}]
set sensor_top [expr {$sensor_y + 2 * $sd + $sensor_l}]
set vthrm_tap_y [expr {$sensor_top + 0.3}]

# wells
rect nwell -0.78 $well_edge [expr {$row_right + 0.78}] $vreg_well_top
set sensor_right [expr {($sensor_nf - 1) * $pitch + $sensor_w}]
rect nwell -0.28 [expr {$sensor_y - 0.18}] [expr {$sensor_right + 0.28}] [expr {$vthrm_tap_y + $tap + 0.18}]

# starving rows, NMOS below and PMOS in the VREG well
foreach {row y l diff cont gate} [list \
        n $nrow_y $starve_nl ndiff ndc nfet \
        p $prow_y $starve_pl pdiff pdc pfet] {
    set gate_y0 [expr {$y + $sd}]
    set gate_y1 [expr {$gate_y0 + $l}]
    set middle [expr {($gate_y0 + $gate_y1) / 2}]
    set top [expr {$gate_y1 + $sd}]
    rect poly [expr {$first_real - 0.13}] $gate_y0 [expr {$last_real + 0.13}] $gate_y1
    rect poly -0.65 $gate_y0 [expr {$starve_w + 0.13}] $gate_y1
    rect poly [expr {$row_right - $starve_w - 0.13}] $gate_y0 [expr {$row_right + 0.65}] $gate_y1
    for {set i 0} {$i < $columns} {incr i} {
        finger [expr {$i * $pitch}] $y $starve_w $l $diff $cont $gate
    }

    # dummies with gate, source and drain on the rail
    foreach side {-0.6 0.37} edge [list 0 $row_right] {
        set x [expr {$edge + $side}]
        rect pc [expr {$x + 0.03}] [expr {$middle - 0.085}] [expr {$x + 0.2}] [expr {$middle + 0.085}]
        rect li $x [expr {$y + 0.06}] [expr {$x + 0.23}] [expr {$top - 0.06}]
    }
    rect li -0.6 [expr {$y + 0.06}] [expr {$starve_w - 0.06}] [expr {$y + 0.23}]
    rect li [expr {$row_right - $starve_w + 0.06}] [expr {$y + 0.06}] [expr {$row_right + 0.6}] [expr {$y + 0.23}]
    rect li -0.6 [expr {$top - 0.23}] [expr {$starve_w - 0.06}] [expr {$top - 0.06}]
    rect li [expr {$row_right - $starve_w + 0.06}] [expr {$top - 0.23}] [expr {$row_right + 0.6}] [expr {$top - 0.06}]

    # gate contacts in the gaps, tied along metal1
    for {set i 1} {$i < $columns - 2} {incr i} {
        set x [expr {$i * $pitch + $starve_w + $gap / 2 - 0.085}]
        rect pc $x [expr {$middle - 0.085}] [expr {$x + 0.17}] [expr {$middle + 0.085}]
        rect li $x [expr {$middle - 0.165}] [expr {$x + 0.17}] [expr {$middle + 0.165}]
        li_m1 $x [expr {$middle - 0.085}] [expr {$x + 0.17}] [expr {$middle + 0.085}]
    }
    set gate_rail($row) $middle
}
rect metal1 $left [expr {$gate_rail(p) - 0.145}] [expr {$last_real - $starve_w}] [expr {$gate_rail(p) + 0.145}]
port_label VCTRL $left [expr {$gate_rail(p) - 0.145}] [expr {$left + 0.3}] [expr {$gate_rail(p) + 0.145}]
rect metal1 [expr {$first_real + $starve_w}] [expr {$gate_rail(n) - 0.145}] [expr {$last_real - $starve_w}] [expr {$gate_rail(n) + 0.145}]

# drains, NMOS on top and PMOS at the bottom of their rows
set ndrain [expr {$nrow_top - 0.23}]
set pdrain [expr {$prow_y + 0.06}]
for {set i 1} {$i < $columns - 1} {incr i} {
    set x [expr {$i * $pitch}]
    set x1 [expr {$x + $starve_w - 0.06}]
    if {[lindex $order $i] eq [lindex $order [expr {$i + 1}]]} {
        set x1 [expr {$x + $pitch + 0.06}]
    }
    rect li [expr {$x + 0.06}] $ndrain $x1 [expr {$ndrain + 0.17}]
    rect li [expr {$x + 0.06}] $pdrain $x1 [expr {$pdrain + 0.17}]
}

# MBP drain down to the MBN diode
rect li [expr {$bias_x + 1.0}] $ndrain [expr {$bias_x + 1.3}] [expr {$pdrain + 0.17}]
set x [expr {$bias_x + 2.0}]
li_m1 $x $ndrain [expr {$x + 0.17}] [expr {$ndrain + 0.17}]
rect metal1 [expr {$x - 0.06}] [expr {$gate_rail(n) - 0.145}] [expr {$x + 0.23}] [expr {$ndrain + 0.2}]

# sources to the rails, joined with the tap rows
rect psd -0.6 0 [expr {$row_right + 0.6}] $tap
rect psc -0.52 0.14 [expr {$row_right + 0.52}] 0.31
rect li -0.6 0.14 [expr {$row_right + 0.6}] [expr {$nrow_y + 0.23}]
li_m1 -0.54 0.14 [expr {$row_right + 0.54}] 0.31
li_m1 -0.54 [expr {$nrow_y + 0.06}] [expr {$row_right + 0.54}] [expr {$nrow_y + 0.23}]
set vss_right [expr {$row_right + 4.5}]
rect metal1 $left 0.08 $vss_right [expr {$nrow_y + 0.29}]
port_label VSS $left 0.08 [expr {$left + 0.3}] [expr {$nrow_y + 0.29}]

rect nsd -0.6 $vreg_tap_y [expr {$row_right + 0.6}] [expr {$vreg_tap_y + $tap}]
rect nsc -0.52 [expr {$vreg_tap_y + 0.14}] [expr {$row_right + 0.52}] [expr {$vreg_tap_y + 0.31}]
rect li -0.6 [expr {$prow_top - 0.23}] [expr {$row_right + 0.6}] [expr {$vreg_tap_y + 0.31}]
li_m1 -0.54 [expr {$prow_top - 0.23}] [expr {$row_right + 0.54}] [expr {$prow_top - 0.06}]
li_m1 -0.54 [expr {$vreg_tap_y + 0.14}] [expr {$row_right + 0.54}] [expr {$vreg_tap_y + 0.31}]
rect metal1 $left [expr {$prow_top - 0.29}] [expr {$row_right + 0.6}] [expr {$vreg_tap_y + 0.37}]
port_label VREG $left [expr {$prow_top - 0.29}] [expr {$left + 0.3}] [expr {$vreg_tap_y + 0.37}]

# taps beside the switches, inside the latch-up reach of every diffusion
set inner_taps [list [expr {$stage_x(2) + 3.0}] [expr {$bias_x + 3.0}] [expr {$stage_x(5) + 3.0}]]
foreach x0 [list -0.2 {*}$inner_taps [expr {$row_right - 0.9}]] {
    set x1 [expr {$x0 + 1.1}]
    rect psd $x0 $nswitch_y $x1 $nswitch_top
    rect psc [expr {$x0 + 0.13}] [expr {$nswitch_y + 0.13}] [expr {$x1 - 0.13}] [expr {$nswitch_top - 0.13}]
    rect li [expr {$x0 + 0.05}] [expr {$nswitch_y + 0.13}] [expr {$x1 - 0.05}] [expr {$nswitch_top - 0.13}]
    rect nsd $x0 $pswitch_y $x1 [expr {$pswitch_y + 2.0}]
    rect nsc [expr {$x0 + 0.13}] [expr {$pswitch_y + 0.13}] [expr {$x1 - 0.13}] [expr {$pswitch_y + 1.87}]
    rect li [expr {$x0 + 0.05}] [expr {$pswitch_y + 0.13}] [expr {$x1 - 0.05}] [expr {$pswitch_y + 1.87}]
}
rect li -0.6 $ndrain 0.85 [expr {$nswitch_top - 0.13}]
rect li -0.6 [expr {$pswitch_y + 0.13}] 0.85 [expr {$pdrain + 0.17}]
rect li [expr {$row_right - 0.85}] $ndrain [expr {$row_right + 0.6}] [expr {$nswitch_top - 0.13}]
rect li [expr {$row_right - 0.85}] [expr {$pswitch_y + 0.13}] [expr {$row_right + 0.6}] [expr {$pdrain + 0.17}]

# inner taps fed on metal2 from the rails
foreach x0 $inner_taps {
    set x [expr {$x0 + 0.55}]
    set y [expr {$nswitch_y + 0.5}]
    li_m1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    m1_m2 $x $y
    m1_m2 $x 0.56
    rect metal2 [expr {$x - 0.16}] 0.415 [expr {$x + 0.16}] $y
    set y [expr {$pswitch_y + 1.5}]
    li_m1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    m1_m2 $x $y
    m1_m2 $x [expr {$vreg_tap_y + 0.2}]
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$vreg_tap_y + 0.2}]
}

# ring stages: switch pair under each stage's starving fingers
for {set stage 1} {$stage <= 6} {incr stage} {
    set a [expr {$stage_x($stage) + 1.0}]
    set pw [lindex $inv_pw [expr {$stage - 1}]]
    set nw [lindex $inv_nw [expr {$stage - 1}]]
    set py $pswitch_y
    set ny [expr {$nswitch_top - $nw}]
    across $a $py $pw $inv_pl pdiff pdc $inv_ptype
    across $a $ny $nw $inv_nl ndiff ndc $inv_ntype
    rect poly [expr {$a + $sd}] [expr {$ny - 0.13}] [expr {$a + $sd + $inv_nl}] [expr {$pad_y + 0.1}]
    rect poly [expr {$a + $sd}] [expr {$pad_y - 0.1}] [expr {$a + $sd + $inv_pl}] [expr {$py + $pw + 0.13}]
    gate_pad [expr {$a - 0.02}] $pad_y

    # ps and ns to the starving drains, output down both switches
    rect li [expr {$a + 0.06}] [expr {$py - 0.02}] [expr {$a + 0.23}] [expr {$pdrain + 0.17}]
    rect li [expr {$a + 0.06}] $ndrain [expr {$a + 0.23}] [expr {$ny + $nw + 0.02}]
    set pd [expr {$a + $sd + $inv_pl + 0.06}]
    set nd [expr {$a + $sd + $inv_nl + 0.06}]
    rect li $pd [expr {$pad_y - 0.085}] [expr {$pd + 0.17}] [expr {$py + $pw + 0.02}]
    rect li $nd [expr {$ny - 0.02}] [expr {$nd + 0.17}] [expr {$pad_y + 0.085}]
    rect li [expr {min($pd, $nd)}] [expr {$pad_y - 0.085}] [expr {max($pd, $nd) + 0.17}] [expr {$pad_y + 0.085}]
    li_m1 $pd [expr {$pad_y - 0.085}] [expr {$pd + 0.17}] [expr {$pad_y + 0.085}]
    set out_x($stage) $pd
}

# stage outputs to the next gates
for {set stage 1} {$stage <= 5} {incr stage} {
    set next [expr {$stage_x([expr {$stage + 1}]) + 1.0 - 0.02}]
    rect metal1 $out_x($stage) [expr {$pad_y - 0.145}] [expr {$next + 0.1}] [expr {$pad_y + 0.145}]
}

# n5 returns to stage 1 on metal4, well above the links, since on metal2 right over them it loaded every ring node
set x1 [expr {$stage_x(1) + 1.0 - 0.5}]
rect metal1 [expr {$x1 - 0.16}] [expr {$pad_y - 0.145}] [expr {$stage_x(1) + 1.0}] [expr {$pad_y + 0.145}]
set x5 [expr {$out_x(5) + 0.5}]
foreach x [list $x1 $x5] {
    m1_m2 $x $pad_y
    rect via2 [expr {$x - 0.14}] [expr {$pad_y - 0.14}] [expr {$x + 0.14}] [expr {$pad_y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$pad_y - 0.145}] [expr {$x + 0.185}] [expr {$pad_y + 0.145}]
    rect metal3 [expr {$x - 0.25}] [expr {$pad_y - 0.25}] [expr {$x + 0.25}] [expr {$pad_y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$pad_y - 0.16}] [expr {$x + 0.16}] [expr {$pad_y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$pad_y - 0.165}] [expr {$x + 0.165}] [expr {$pad_y + 0.165}]
}
rect metal4 [expr {$x1 - 0.165}] [expr {$pad_y - 0.15}] [expr {$x5 + 0.165}] [expr {$pad_y + 0.15}]
set ring_right [expr {$row_right + 1.6}]
rect metal1 $out_x(6) [expr {$pad_y - 0.145}] $ring_right [expr {$pad_y + 0.145}]
port_label RING [expr {$ring_right - 0.3}] [expr {$pad_y - 0.145}] $ring_right [expr {$pad_y + 0.145}]

# start kick beside stage 1, RUN low pulls n1 up
set a [expr {$stage_x(1) - 2.0}]
set ky [expr {$pswitch_top - $kick_w - 0.5}]
across $a $ky $kick_w $kick_l pdiff pdc $kick_type
rect poly [expr {$a + $sd}] [expr {$ky - 0.5}] [expr {$a + $sd + $kick_l}] [expr {$ky + $kick_w + 0.13}]
set run_y [expr {$ky - 0.5}]
rect poly [expr {$a - 0.1}] [expr {$run_y - 0.165}] [expr {$a + $sd + $kick_l}] [expr {$run_y + 0.165}]
rect pc [expr {$a - 0.02}] [expr {$run_y - 0.085}] [expr {$a + 0.15}] [expr {$run_y + 0.085}]
rect li [expr {$a - 0.1}] [expr {$run_y - 0.085}] [expr {$a + 0.23}] [expr {$run_y + 0.085}]
li_m1 [expr {$a - 0.02}] [expr {$run_y - 0.085}] [expr {$a + 0.15}] [expr {$run_y + 0.085}]
rect metal1 $left [expr {$run_y - 0.145}] [expr {$a + 0.15}] [expr {$run_y + 0.145}]
port_label RUN $left [expr {$run_y - 0.145}] [expr {$left + 0.3}] [expr {$run_y + 0.145}]
rect li [expr {$a + 0.06}] [expr {$ky - 0.02}] [expr {$a + 0.23}] [expr {$pdrain + 0.17}]
set kd [expr {$a + $sd + $kick_l + 0.06}]
rect li $kd [expr {$ky - 0.02}] [expr {$kd + 0.17}] [expr {$ky + $kick_w + 0.02}]
li_m1 $kd [expr {$ky + 0.06}] [expr {$kd + 0.17}] [expr {$ky + 0.23}]
rect metal1 $kd [expr {$ky + 0.03}] [expr {$out_x(1) + 0.23}] [expr {$ky + 0.32}]
li_m1 $out_x(1) [expr {$ky + 0.06}] [expr {$out_x(1) + 0.17}] [expr {$ky + 0.23}]

# M1 in its VTHRM well, fingers as in the starving row
set gate_y0 [expr {$sensor_y + $sd}]
set middle [expr {$gate_y0 + $sensor_l / 2}]
set sensor_drain [expr {$sensor_y + 0.06}]
rect poly -0.13 $gate_y0 [expr {$sensor_right + 0.13}] [expr {$gate_y0 + $sensor_l}]
for {set i 0} {$i < $sensor_nf} {incr i} {
    finger [expr {$i * $pitch}] $sensor_y $sensor_w $sensor_l pdiff pdc pfet
}
for {set i 0} {$i < $sensor_nf - 1} {incr i} {
    set x [expr {$i * $pitch + $sensor_w + $gap / 2 - 0.085}]
    rect pc $x [expr {$middle - 0.085}] [expr {$x + 0.17}] [expr {$middle + 0.085}]
    rect li $x $sensor_drain [expr {$x + 0.17}] [expr {$middle + 0.165}]
}
rect li 0.06 $sensor_drain [expr {$sensor_right - 0.06}] [expr {$sensor_drain + 0.17}]
li_m1 0.06 $sensor_drain [expr {$sensor_right - 0.06}] [expr {$sensor_drain + 0.17}]
set vps_reach [expr {max($sensor_right, $row_right + 0.78 + $well_space + 0.18 + 0.37)}]
rect metal1 $left [expr {$sensor_drain - 0.06}] $vps_reach [expr {$sensor_drain + 0.23}]
port_label VPS $left [expr {$sensor_drain - 0.06}] [expr {$left + 0.3}] [expr {$sensor_drain + 0.23}]

rect nsd -0.1 $vthrm_tap_y [expr {$sensor_right + 0.1}] [expr {$vthrm_tap_y + $tap}]
rect nsc -0.02 [expr {$vthrm_tap_y + 0.14}] [expr {$sensor_right + 0.02}] [expr {$vthrm_tap_y + 0.31}]
rect li -0.1 [expr {$sensor_top - 0.23}] [expr {$sensor_right + 0.1}] [expr {$vthrm_tap_y + 0.31}]
li_m1 0.06 [expr {$sensor_top - 0.23}] [expr {$sensor_right - 0.06}] [expr {$sensor_top - 0.06}]
li_m1 0.06 [expr {$vthrm_tap_y + 0.14}] [expr {$sensor_right - 0.06}] [expr {$vthrm_tap_y + 0.31}]
rect metal1 $left [expr {$sensor_top - 0.29}] $sensor_right [expr {$vthrm_tap_y + 0.37}]
port_label VTHRM $left [expr {$sensor_top - 0.29}] [expr {$left + 0.3}] [expr {$vthrm_tap_y + 0.37}]

# M2 and M3 in series in the VPS well, right of the ring
set vps_left [expr {$row_right + 0.78 + $well_space}]
set tap_x [expr {$vps_left + 0.18}]
set m_x [expr {$tap_x + $tap + 0.3}]
set m_top [expr {$vreg_well_top - 0.18}]
set m2_y0 [expr {$m_top - $sd - $m2_l}]
set m3_y1 [expr {$m2_y0 - 0.3}]
set m3_y0 [expr {$m3_y1 - $m3_l}]
set m_bottom [expr {$m3_y0 - $sd}]
set pad_x [expr {$m_x + $m2_w + 0.3}]
rect nwell $vps_left [expr {$m_bottom - 0.18}] [expr {$pad_x + 0.45}] $vreg_well_top
rect pdiff $m_x $m_bottom [expr {$m_x + $m2_w}] $m_top
rect poly [expr {$m_x - 0.13}] $m2_y0 [expr {$m_x + $m2_w + 0.2}] [expr {$m2_y0 + $m2_l}]
rect poly [expr {$m_x - 0.13}] $m3_y0 [expr {$m_x + $m3_w + 0.2}] $m3_y1
rect pfet $m_x $m2_y0 [expr {$m_x + $m2_w}] [expr {$m2_y0 + $m2_l}]
rect pfet $m_x $m3_y0 [expr {$m_x + $m3_w}] $m3_y1
set c2 [expr {$m_x + ($m2_w - 0.17) / 2}]
set c3 [expr {$m_x + ($m3_w - 0.17) / 2}]
rect pdc $c2 [expr {$m_top - 0.23}] [expr {$c2 + 0.17}] [expr {$m_top - 0.06}]
rect pdc $c3 [expr {$m_bottom + 0.06}] [expr {$c3 + 0.17}] [expr {$m_bottom + 0.23}]
foreach y [list [expr {$m2_y0 + 0.3}] [expr {$m3_y0 + 0.3}]] {
    rect poly [expr {$m_x + 0.2}] [expr {$y - 0.165}] [expr {$pad_x + 0.25}] [expr {$y + 0.165}]
    rect pc $pad_x [expr {$y - 0.085}] [expr {$pad_x + 0.17}] [expr {$y + 0.085}]
}
rect li $pad_x [expr {$m_bottom + 0.06}] [expr {$pad_x + 0.17}] [expr {$m2_y0 + 0.465}]
rect li [expr {$c3 - 0.08}] [expr {$m_bottom + 0.06}] [expr {$pad_x + 0.17}] [expr {$m_bottom + 0.23}]
li_m1 $pad_x [expr {$m_bottom + 0.06}] [expr {$pad_x + 0.17}] [expr {$m_bottom + 0.23}]
set x [expr {$pad_x + 0.085}]
m1_m2 $x [expr {$m_bottom + 0.145}]
m1_m2 $x 0.56
rect metal2 [expr {$x - 0.16}] 0.415 [expr {$x + 0.16}] [expr {$m_bottom + 0.29}]

rect nsd $tap_x $m_bottom [expr {$tap_x + $tap}] $m_top
rect nsc [expr {$tap_x + 0.14}] [expr {$m_bottom + 0.14}] [expr {$tap_x + 0.31}] [expr {$m_top - 0.14}]
rect li [expr {$tap_x + 0.14}] [expr {$m_top - 0.23}] [expr {$c2 + 0.25}] [expr {$m_top - 0.06}]
rect li [expr {$tap_x + 0.14}] [expr {$m_bottom + 0.06}] [expr {$tap_x + 0.31}] [expr {$m_top - 0.06}]
li_m1 [expr {$tap_x + 0.14}] [expr {$m_top - 0.23}] [expr {$tap_x + 0.31}] [expr {$m_top - 0.06}]
rect metal1 [expr {$tap_x + 0.08}] [expr {$m_top - 0.26}] [expr {$tap_x + 0.37}] [expr {$sensor_drain + 0.23}]

# write
select top cell
file mkdir build/layout
cd build/layout
save rawtick_core
gds write rawtick_core
quit -noprompt

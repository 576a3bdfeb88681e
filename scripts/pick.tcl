# Resistor picking for the compensation chain

package require Tcl 8.6

namespace eval pick {
    variable temperatures {-40 -15 10 27 60 90 125}
    variable vreg 1.5
    variable target 25e6

    # fixed part of the chain
    variable opamp_gain 1.2
    variable tap_length 2.0
    variable divider_total 341.0
    variable string_total 639.0
    variable opamp_input 278.0

    # res_high_po at W = 0.5 um adds about 1.07 um of body to every drawn
    # length: 0.247 um in the model's leff and the two heads (528 Ohm at 641 Ohm/um)
    variable end_length 1.07

    # sweep grid
    variable thermal_range {1.0 3.0 0.01}
    variable offset_range {0.0 2.0 0.005}

    # scores closer than this, in % of frequency, are a tie
    variable tie 0.05

    # the freq bench runs this far above the pick's ring runs at the same VCTRL, in %
    # (tt, 27 C: 25.69 MHz at 0.1645 V against 25.60 MHz from the ring runs), because
    # the ring's kickback rides on VCTRL behind the op-amp's release switch
    variable bench_offset 0.35
}

# Linear interpolation, xs rising
proc pick::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "interpolate: need two or more points, got [llength $xs] and [llength $ys]"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "interpolate: $x outside [lindex $xs 0] .. [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {$x1 <= $x0} { error "interpolate: x not rising at $x1" }
        if {$x <= $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# VCTRL that gives the target frequency, and the sensitivity there.
# The ring slows as VCTRL rises, so we interpolate ln f against VCTRL and
# return the sensitivity as -(df/f)/dVCTRL in %/mV (positive for this ring).
proc pick::crossing {controls frequencies target} {
    if {[llength $controls] < 2 || [llength $controls] != [llength $frequencies]} {
        error "crossing: need two or more (VCTRL, f) pairs"
    }
    set pairs {}
    foreach control $controls frequency $frequencies {
        if {![string is double -strict $control] || ![string is double -strict $frequency] || $frequency <= 0} {
            error "crossing: bad point ($control, $frequency)"
        }
        lappend pairs [list $control $frequency]
    }
    set pairs [lsort -real -index 0 $pairs]
    set logtarget [expr {log($target)}]
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs [expr {$i - 1}]] v0 f0
        lassign [lindex $pairs $i] v1 f1
        if {$v1 == $v0} { error "crossing: repeated VCTRL $v0" }
        set l0 [expr {log($f0)}]
        set l1 [expr {log($f1)}]
        if {($l0 - $logtarget) * ($l1 - $logtarget) <= 0 && $l0 != $l1} {
            set control [expr {$v0 + ($v1 - $v0) * ($logtarget - $l0) / ($l1 - $l0)}]
            set sensitivity [expr {-($l1 - $l0) / ($v1 - $v0) * 100.0 / 1000.0}]
            return [list $control $sensitivity]
        }
    }
    error "crossing: [format %g $target] Hz not bracketed by the runs"
}

# Largest |value|, first one on a tie; returns {index value}
proc pick::worst {values} {
    if {[llength $values] == 0} { error "worst: no values" }
    set index -1
    set largest -1
    set i 0
    foreach value $values {
        if {![string is double -strict $value]} { error "worst: not a number: $value" }
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set index $i
        }
        incr i
    }
    return [list $index [lindex $values $index]]
}

# Table: temp,veb,vctrl25,sensitivity,vps_<vthrm>...; lines starting with # are skipped
proc pick::read_table {path} {
    if {![file readable $path]} { error "read_table: cannot read $path" }
    set handle [open $path]
    set lines {}
    foreach line [split [string trim [read $handle]] \n] {
        if {![string match #* $line]} { lappend lines $line }
    }
    close $handle

    set header [split [lindex $lines 0] ,]
    if {[lrange $header 0 3] ne {temp veb vctrl25 sensitivity}} {
        error "read_table: $path: unexpected header [lrange $header 0 3]"
    }
    set sweep {}
    foreach column [lrange $header 4 end] {
        if {![regexp {^vps_([0-9.]+)$} $column -> vthrm]} {
            error "read_table: $path: bad column $column"
        }
        lappend sweep $vthrm
    }
    if {[llength $sweep] < 2} { error "read_table: $path: no sensor sweep" }

    set rows {}
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "read_table: $path: row has [llength $cells] cells, header [llength $header]: $line"
        }
        foreach cell $cells {
            if {![string is double -strict $cell]} { error "read_table: $path: not a number: $cell" }
        }
        lassign $cells temp veb vctrl sensitivity
        lappend rows [dict create temp $temp veb $veb vctrl25 $vctrl sensitivity $sensitivity \
            vthrm $sweep vps [lrange $cells 4 end]]
    }
    if {[llength $rows] < 2} { error "read_table: $path: fewer than two temperatures" }
    return $rows
}

# Chain from the pnp to VCTRL.
#   VR = thermal * VEB + offset (the buffer holds the tap)
#   VTHRM = VR + Rtap (VR / (Rfb + Rgnd) + (VR - VPS) / Rin)
#   VCTRL = (1 + G) VPS(VTHRM) - G VR
# The op-amp's input resistor draws its current through the tap, so VTHRM
# and VPS are solved together; the passes converge fast since Rtap is small.
proc pick::predict {row thermal offset} {
    variable opamp_gain
    variable tap_length
    variable string_total
    variable opamp_input
    variable end_length
    set tap [expr {$tap_length + $end_length}]
    set lower [expr {$string_total - $tap}]
    set input [expr {$opamp_input + $end_length}]
    set vr [expr {$thermal * [dict get $row veb] + $offset}]
    set vthrm $vr
    for {set pass 0} {$pass < 100} {incr pass} {
        set vps [interpolate [dict get $row vthrm] [dict get $row vps] $vthrm]
        set next [expr {$vr + $tap * ($vr / $lower + ($vr - $vps) / $input)}]
        if {abs($next - $vthrm) < 1e-9} break
        set vthrm $next
    }
    set vps [interpolate [dict get $row vthrm] [dict get $row vps] $vthrm]
    return [expr {(1.0 + $opamp_gain) * $vps - $opamp_gain * $vr}]
}

# Frequency error in % for a VCTRL, from the row's sensitivity
proc pick::error_pct {row vctrl} {
    set delta [expr {($vctrl - [dict get $row vctrl25]) * 1000.0}]
    return [expr {-[dict get $row sensitivity] * $delta}]
}

proc pick::errors {rows thermal offset} {
    set result {}
    foreach row $rows {
        if {[catch {predict $row $thermal $offset} vctrl]} { return {} }
        lappend result [error_pct $row $vctrl]
    }
    return $result
}

# The drift row and the typical row both allow 3 %: a point scores the larger of its
# worst |e(T) - e(27 C)| and its |e(27 C)| as the freq bench will see it, errors in %
# of 25 MHz.
proc pick::score {rows errors} {
    variable bench_offset
    if {[llength $rows] != [llength $errors]} { error "score: [llength $rows] rows, [llength $errors] errors" }
    set reference {}
    foreach row $rows value $errors {
        if {abs([dict get $row temp] - 27) < 0.01} { set reference $value }
    }
    if {$reference eq {}} { error "score: no 27 C row" }
    set drifts {}
    foreach value $errors { lappend drifts [expr {$value - $reference}] }
    set drift [expr {abs([lindex [worst $drifts] 1])}]
    return [expr {max($drift, abs($reference + $bench_offset))}]
}

# Points are {thermal offset score spread}, spread being the largest |e(T)|. The score
# is often flat along the offset, so among the points that tie with the lowest score
# the smallest spread wins, which centres the frequency over temperature. The earlier
# point wins a full tie.
proc pick::choose {points} {
    variable tie
    if {[llength $points] == 0} { error "choose: no points" }
    set lowest Inf
    foreach point $points {
        if {[llength $point] != 4} { error "choose: not a point: $point" }
        foreach value $point {
            if {![string is double -strict $value]} { error "choose: not a number: $value" }
        }
        set lowest [expr {min($lowest, [lindex $point 2])}]
    }
    set best {}
    foreach point $points {
        if {[lindex $point 2] > $lowest + $tie} continue
        if {$best eq {} || [lindex $point 3] < [lindex $best 3]} { set best $point }
    }
    return $best
}

proc pick::grid {rows thermals offsets} {
    set points {}
    foreach thermal $thermals {
        foreach offset $offsets {
            set errors [errors $rows $thermal $offset]
            if {$errors eq {}} continue
            set spread [expr {abs([lindex [worst $errors] 1])}]
            lappend points [list $thermal $offset [score $rows $errors] $spread]
        }
    }
    return $points
}

# Grid sweep, then a grid one step each way around its choice at a tenth of the step:
# an offset step alone moves VCTRL by about 3 mV, over 1 % of frequency
proc pick::sweep {rows} {
    variable thermal_range
    variable offset_range
    lassign $thermal_range tfirst tlast tstep
    lassign $offset_range ofirst olast ostep
    set thermals {}
    for {set i 0} {$tfirst + $i * $tstep <= $tlast + 1e-9} {incr i} {
        lappend thermals [expr {$tfirst + $i * $tstep}]
    }
    set offsets {}
    for {set j 0} {$ofirst + $j * $ostep <= $olast + 1e-9} {incr j} {
        lappend offsets [expr {$ofirst + $j * $ostep}]
    }
    set points [grid $rows $thermals $offsets]
    if {$points eq {}} { error "sweep: no point of the grid stays inside the sensor table" }
    lassign [choose $points] tcentre ocentre

    set thermals {}
    set offsets {}
    for {set i -10} {$i <= 10} {incr i} {
        set thermal [expr {$tcentre + $i * $tstep / 10.0}]
        if {$thermal >= $tfirst - 1e-9 && $thermal <= $tlast + 1e-9} { lappend thermals $thermal }
        set offset [expr {$ocentre + $i * $ostep / 10.0}]
        if {$offset >= $ofirst - 1e-9 && $offset <= $olast + 1e-9} { lappend offsets $offset }
    }
    lassign [choose [grid $rows $thermals $offsets]] thermal offset value
    return [list $thermal $offset $value]
}

# Drawn lengths in um at W = 0.5 um; the totals are effective lengths.
#   VCT = (1 - k) VEB + k VREG, VR = g VCT
#   thermal = g (1 - k), offset = g k VREG
proc pick::lengths {thermal offset} {
    variable vreg
    variable opamp_gain
    variable tap_length
    variable divider_total
    variable string_total
    variable opamp_input
    variable end_length
    set gain [expr {$thermal + $offset / $vreg}]
    set weight [expr {$offset / $vreg / $gain}]
    if {$gain <= 1.0 || $weight <= 0.0 || $weight >= 1.0} {
        error "lengths: no divider gives thermal $thermal and offset $offset"
    }
    set lower [expr {$string_total - $tap_length - $end_length}]
    set ground [expr {$lower / $gain}]
    set feedback [expr {$lower - $ground}]
    set input [expr {$opamp_input + $end_length}]
    set result [dict create \
        l_ctat_top [expr {(1.0 - $weight) * $divider_total - $end_length}] \
        l_ctat_bottom [expr {$weight * $divider_total - $end_length}] \
        l_buffer_tap $tap_length \
        l_buffer_feedback [expr {$feedback - $end_length}] \
        l_buffer_ground [expr {$ground - $end_length}] \
        l_opamp_input $opamp_input \
        l_opamp_feedback [expr {$opamp_gain * $input - $end_length}]]
    dict for {name value} $result {
        dict set result $name [format %.2f $value]
    }
    return $result
}

proc pick::write_include {path lengths} {
    set handle [open $path w]
    puts $handle "* Generated file: written by scripts/pick_resistors.tcl from runs/pick.csv; make pick rewrites it"
    puts $handle "* res_high_po lengths in um, all at W = 0.5 um"
    dict for {name value} $lengths {
        puts $handle ".param $name = $value"
    }
    close $handle
}

# A run folder for ngspice, which reads .spiceinit from its working folder: the same
# settings as the sign-off's runs, HSPICE compatibility above all, which moves the
# ring by a few per cent
proc pick::run_folder {folder generator} {
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "* Generated by $generator: the sign-off's ngspice settings"
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
}

proc pick::library {} {
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

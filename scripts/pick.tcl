# Resistor picking for the compensation chain

package require Tcl 8.6

namespace eval pick {
    # the tt drift row; every other corner runs at the sign-off's three temperatures
    variable temperatures {-40 -15 10 27 60 90 125}
    variable corner_temperatures {-40 27 125}
    variable target 25e6

    # The regulator holds VREG 1.5 mV above its 1.5 V design value at tt (freq run).
    # A candidate ring on a raised rail sets this before the decks are written.
    variable vreg 1.5015

    # fixed part of the chain, effective lengths in um at W = 2 um (the input drawn)
    variable tap_length 2.0
    variable divider_total 1402.0
    variable string_total 2627.0
    variable opamp_input 1146.0

    # every chain resistor is res_high_po at this width, wide enough for ratios of about 0.05 %
    variable resistor_width 2.0

    # sweep grid: buffer thermal gain, offset in V, op-amp gain G = RFB / RIN
    variable thermal_range {0.5 3.5 0.05}
    variable offset_range {0.0 2.0 0.025}
    variable gain_range {0.5 4.0 0.25}

    # bars in % of frequency: every corner and temperature, the tt 27 C point, the tt drift
    variable corner_bar 10.0
    variable typical_bar 3.0
    variable drift_bar 3.0

    # The tt rows come first: a point whose tt 27 C error or drift uses more than this
    # share of its bar ranks behind every point that keeps them, whatever its corners,
    # and where none keeps both, the 27 C error is kept before the drift.
    variable typical_margin 0.8

    # scores closer than this are a tie (0.01 is 0.03 % of frequency on a 3 % bar)
    variable tie 0.01

    # The ctat buffer on AVDD 3.0 V reaches about 2.7 V, and the op-amp's inputs must
    # sit at least 0.1 V under VREG; a point that breaks either anywhere is left out.
    variable vthrm_ceiling 2.7
    variable vps_headroom 0.1

    # An op-amp whose inputs reach above VREG sets its own VPS ceiling here, in V
    variable vps_limit {}
}

# res_high_po as the kit's model draws it (models_resistors.spice, parameters_res_nom.spice):
# a body of 325 Ohm/sq over weff and l + 0.247, and one head of 345.8 Ohm over weff + 0.1558.
# Returns the body length in um that the head and the length bias add to a drawn length.
proc pick::ends {width} {
    if {![string is double -strict $width] || $width <= 0.0} { error "ends: bad width $width" }
    set body_sheet 325.0
    set head_sheet 345.8312
    set weff [expr {$width - 0.001 - 0.0672 * max(0.69 - $width, 0.0)}]
    set head [expr {$head_sheet / ($weff + 0.1558)}]
    return [expr {0.247 + $head * $weff / $body_sheet}]
}

namespace eval pick {
    variable end_length [ends $resistor_width]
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

# Lines of a comma table without its # comments; fails on a missing or empty file
proc pick::table_lines {path what} {
    if {![file readable $path]} { error "$what: cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {$line ne {} && ![string match #* $line]} { lappend lines $line }
    }
    if {[llength $lines] < 2} { error "$what: $path: no rows" }
    return $lines
}

proc pick::is_name {word} {
    regexp {^[A-Za-z][A-Za-z0-9_]*$} $word
}

# Table: corner,temp,veb,vctrl25,sensitivity,bench,vps_<vthrm>...; a line "# vreg <V>"
# names the rail the decks ran on, and must match pick::vreg
proc pick::read_table {path} {
    variable vreg
    set lines [table_lines $path read_table]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^#\s*vreg\s+(\S+)} $line -> rail]} {
            if {![string is double -strict $rail] || abs($rail - $vreg) > 1e-6} {
                close $handle
                error "read_table: $path ran on VREG $rail V, the pick is set to $vreg V"
            }
        }
    }
    close $handle

    set header [split [lindex $lines 0] ,]
    if {[lrange $header 0 5] ne {corner temp veb vctrl25 sensitivity bench}} {
        error "read_table: $path: unexpected header [lrange $header 0 5]"
    }
    set sweep {}
    foreach column [lrange $header 6 end] {
        if {![regexp {^vps_([0-9.]+)$} $column -> vthrm]} {
            error "read_table: $path: bad column $column"
        }
        lappend sweep $vthrm
    }
    if {[llength $sweep] < 2} { error "read_table: $path: no sensor sweep" }

    set rows {}
    set seen {}
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "read_table: $path: row has [llength $cells] cells, header [llength $header]: $line"
        }
        set corner [lindex $cells 0]
        if {![is_name $corner]} { error "read_table: $path: not a corner name: $corner" }
        foreach cell [lrange $cells 1 end] {
            if {![string is double -strict $cell]} { error "read_table: $path: not a number: $cell" }
        }
        lassign $cells corner temp veb vctrl sensitivity bench
        set key [list $corner [expr {double($temp)}]]
        if {$key in $seen} { error "read_table: $path: $corner at $temp C twice" }
        lappend seen $key
        lappend rows [dict create corner $corner temp $temp veb $veb vctrl25 $vctrl sensitivity $sensitivity \
            bench $bench vthrm $sweep vps [lrange $cells 6 end]]
    }
    if {[llength [lsearch -all -index 0 $seen tt]] < 2} { error "read_table: $path: fewer than two tt temperatures" }
    return $rows
}

# Ring table of one candidate: candidate,corner,temp,vctrl25,sensitivity in any column
# order, other columns ignored. Returns {corner temp vctrl25 sensitivity} lists.
proc pick::read_rings {path candidate} {
    set lines [table_lines $path read_rings]
    set header [split [lindex $lines 0] ,]
    set columns {}
    foreach name {candidate corner temp vctrl25 sensitivity} {
        set index [lsearch -exact $header $name]
        if {$index < 0} { error "read_rings: $path: no column $name" }
        lappend columns $index
    }
    set result {}
    set seen {}
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "read_rings: $path: row has [llength $cells] cells, header [llength $header]: $line"
        }
        lassign [lmap index $columns { string trim [lindex $cells $index] }] name corner temp vctrl sensitivity
        if {$name ne $candidate} continue
        if {![is_name $corner]} { error "read_rings: $path: not a corner name: $corner" }
        foreach cell [list $temp $vctrl $sensitivity] {
            if {![string is double -strict $cell]} { error "read_rings: $path: not a number: $cell" }
        }
        set key [list $corner [expr {double($temp)}]]
        if {$key in $seen} { error "read_rings: $path: $candidate $corner at $temp C twice" }
        lappend seen $key
        lappend result [list $corner $temp $vctrl $sensitivity]
    }
    if {$result eq {}} { error "read_rings: $path: no rows for candidate $candidate" }
    return $result
}

# The pick's rows with the ring runs of another table in place of its own. Every ring
# point needs its block row; block rows that the ring table lacks are left out. The bench
# term belongs to the ring that the freq bench ran, so a candidate ring goes without it.
proc pick::replace_rings {rows rings} {
    set result {}
    foreach ring $rings {
        lassign $ring corner temp vctrl sensitivity
        set found {}
        foreach row $rows {
            if {[dict get $row corner] eq $corner && abs([dict get $row temp] - $temp) < 0.01} {
                set found $row
                break
            }
        }
        if {$found eq {}} { error "replace_rings: no block runs for $corner at $temp C" }
        dict set found vctrl25 $vctrl
        dict set found sensitivity $sensitivity
        dict set found bench 0.0
        lappend result $found
    }
    return $result
}

# Sensor table of one sizing: sensor,corner,temp,vps_<vthrm>... Returns a dict from
# {corner temp} to {vthrm-list vps-list}.
proc pick::read_sensors {path sensor} {
    set lines [table_lines $path read_sensors]
    set header [split [lindex $lines 0] ,]
    if {[lrange $header 0 2] ne {sensor corner temp}} {
        error "read_sensors: $path: unexpected header [lrange $header 0 2]"
    }
    set sweep {}
    foreach column [lrange $header 3 end] {
        if {![regexp {^vps_([0-9.]+)$} $column -> vthrm]} { error "read_sensors: $path: bad column $column" }
        lappend sweep $vthrm
    }
    if {[llength $sweep] < 2} { error "read_sensors: $path: no sensor sweep" }
    set result {}
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "read_sensors: $path: row has [llength $cells] cells, header [llength $header]: $line"
        }
        lassign $cells name corner temp
        if {$name ne $sensor} continue
        if {![is_name $corner]} { error "read_sensors: $path: not a corner name: $corner" }
        foreach cell [lrange $cells 2 end] {
            if {![string is double -strict $cell]} { error "read_sensors: $path: not a number: $cell" }
        }
        set key [list $corner [expr {double($temp)}]]
        if {[dict exists $result $key]} { error "read_sensors: $path: $sensor $corner at $temp C twice" }
        dict set result $key [list $sweep [lrange $cells 3 end]]
    }
    if {$result eq {}} { error "read_sensors: $path: no rows for sensor $sensor" }
    return $result
}

# The pick's rows with another sensor's transfer in place of the core's own
proc pick::replace_sensor {rows sensors} {
    set result {}
    foreach row $rows {
        set key [list [dict get $row corner] [expr {double([dict get $row temp])}]]
        if {![dict exists $sensors $key]} { error "replace_sensor: no sensor run for $key" }
        lassign [dict get $sensors $key] sweep values
        lappend result [dict replace $row vthrm $sweep vps $values]
    }
    return $result
}

# Chain from the pnp to VCTRL.
#   VR = thermal * VEB + offset (the buffer holds the tap)
#   VTHRM = VR + Rtap (VR / (Rfb + Rgnd) + (VR - VPS) / Rin)
#   VCTRL = (1 + G) VPS(VTHRM) - G VR
# The op-amp's input resistor draws its current through the tap, so VTHRM
# and VPS are solved together; the passes converge fast since Rtap is small.
# Returns {VTHRM VPS VCTRL}.
proc pick::chain {row thermal offset gain} {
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
    set offset_term [expr {[dict exists $row chain] ? [dict get $row chain] : 0.0}]
    return [list $vthrm $vps [expr {(1.0 + $gain) * $vps - $gain * $vr + $offset_term}]]
}

proc pick::predict {row thermal offset gain} {
    lindex [chain $row $thermal $offset $gain] 2
}

# Frequency error in % for a VCTRL, from the row's sensitivity, plus the row's bench term:
# how far the whole analog at that corner runs above the ring runs at the same VCTRL
proc pick::error_pct {row vctrl} {
    set delta [expr {($vctrl - [dict get $row vctrl25]) * 1000.0}]
    set bench [expr {[dict exists $row bench] ? [dict get $row bench] : 0.0}]
    return [expr {-[dict get $row sensitivity] * $delta + $bench}]
}

# Errors of every row, or nothing for a point outside the sensor table or the chain's headroom
proc pick::errors {rows thermal offset gain} {
    variable vreg
    variable vthrm_ceiling
    variable vps_headroom
    variable vps_limit
    set ceiling [expr {$vps_limit ne {} ? $vps_limit : $vreg - $vps_headroom}]
    set result {}
    foreach row $rows {
        if {[catch {chain $row $thermal $offset $gain} voltages]} { return {} }
        lassign $voltages vthrm vps vctrl
        if {$vthrm > $vthrm_ceiling || $vps > $ceiling} { return {} }
        lappend result [error_pct $row $vctrl]
    }
    return $result
}

# A point scores the largest of three ratios to their bars: the worst |e| over every
# corner and temperature, |e| at tt 27 C, and the tt drift, the largest |e(T) - e(27 C)|
# over the tt rows. Errors are in % of 25 MHz; 1.0 sits on a bar.
proc pick::score {rows errors} {
    variable typical_margin
    variable corner_bar
    variable typical_bar
    variable drift_bar
    if {[llength $rows] != [llength $errors]} { error "score: [llength $rows] rows, [llength $errors] errors" }
    set reference {}
    set typical {}
    foreach row $rows value $errors {
        if {[dict get $row corner] ne "tt"} continue
        lappend typical $value
        if {abs([dict get $row temp] - 27) < 0.01} { set reference $value }
    }
    if {$reference eq {}} { error "score: no tt 27 C row" }
    set drifts [lmap value $typical { expr {$value - $reference} }]
    set drift [expr {abs([lindex [worst $drifts] 1])}]
    set spread [expr {abs([lindex [worst $errors] 1])}]
    set typical_term [expr {max(abs($reference) / $typical_bar, $drift / $drift_bar)}]
    if {$typical_term > $typical_margin} {
        if {abs($reference) / $typical_bar > $typical_margin} { return [expr {20.0 + abs($reference) / $typical_bar}] }
        return [expr {10.0 + $drift / $drift_bar}]
    }
    return [expr {max($spread / $corner_bar, $typical_term)}]
}

# Points are {thermal offset gain score spread}, spread being the largest |e| over every
# row. The score is often flat along one direction, so among the points that tie with
# the lowest score the smallest spread wins. The earlier point wins a full tie.
proc pick::choose {points} {
    variable tie
    if {[llength $points] == 0} { error "choose: no points" }
    set lowest Inf
    foreach point $points {
        if {[llength $point] != 5} { error "choose: not a point: $point" }
        foreach value $point {
            if {![string is double -strict $value]} { error "choose: not a number: $value" }
        }
        set lowest [expr {min($lowest, [lindex $point 3])}]
    }
    set best {}
    foreach point $points {
        if {[lindex $point 3] > $lowest + $tie} continue
        if {$best eq {} || [lindex $point 4] < [lindex $best 4]} { set best $point }
    }
    return $best
}

# Whether a divider and buffer string can give this thermal gain and offset
proc pick::buildable {thermal offset} {
    variable vreg
    set gain [expr {$thermal + $offset / $vreg}]
    set weight [expr {$offset / $vreg / $gain}]
    expr {$gain > 1.0 && $weight > 0.0 && $weight < 1.0}
}

proc pick::grid {rows thermals offsets gains} {
    set points {}
    foreach gain $gains {
        foreach thermal $thermals {
            foreach offset $offsets {
                if {![buildable $thermal $offset]} continue
                set errors [errors $rows $thermal $offset $gain]
                if {$errors eq {}} continue
                set spread [expr {abs([lindex [worst $errors] 1])}]
                lappend points [list $thermal $offset $gain [score $rows $errors] $spread]
            }
        }
    }
    return $points
}

# The offset that puts the tt 27 C row on the target for one thermal gain and G, by secant,
# or {} where the chain leaves the sensor table on the way
proc pick::null_offset {rows thermal gain} {
    variable offset_range
    set row {}
    foreach candidate $rows {
        if {[dict get $candidate corner] eq "tt" && abs([dict get $candidate temp] - 27) < 0.01} { set row $candidate }
    }
    if {$row eq {}} { error "null_offset: no tt 27 C row" }
    lassign $offset_range low high

    # start where VR sits in the middle of the sensor table
    set middle [expr {([lindex [dict get $row vthrm] 0] + [lindex [dict get $row vthrm] end]) / 2.0}]
    set start [expr {$middle - $thermal * [dict get $row veb]}]
    set previous [list [expr {$start - 0.05}]]
    set current [list [expr {$start + 0.05}]]
    foreach point {previous current} {
        set offset [lindex [set $point] 0]
        if {[catch {error_pct $row [predict $row $thermal $offset $gain]} error]} { return {} }
        lappend $point $error
    }
    for {set pass 0} {$pass < 8} {incr pass} {
        lassign $previous o0 e0
        lassign $current o1 e1
        if {abs($e1) < 0.01} break
        if {$e1 == $e0} { return {} }
        set offset [expr {$o1 - $e1 * ($o1 - $o0) / ($e1 - $e0)}]
        if {$offset < $low - 1.0 || $offset > $high + 1.0} { return {} }
        if {[catch {error_pct $row [predict $row $thermal $offset $gain]} error]} { return {} }
        set previous $current
        set current [list $offset $error]
    }
    set offset [lindex $current 0]
    expr {$offset >= $low && $offset <= $high ? $offset : {}}
}

# Points a few millivolts of offset either side of each thermal gain and G's tt null. A ring
# of 0.8 %/mV crosses the tt band in less than one step of the coarse offset grid, which
# then finds no point that keeps the tt rows.
proc pick::nulled_grid {rows thermals gains} {
    variable offset_range
    set points {}
    foreach gain $gains {
        foreach thermal $thermals {
            set centre [null_offset $rows $thermal $gain]
            if {$centre eq {}} continue
            set offsets [steps [expr {$centre - 0.024}] [expr {$centre + 0.024}] 0.004 [lrange $offset_range 0 1]]
            lappend points {*}[grid $rows [list $thermal] $offsets [list $gain]]
        }
    }
    return $points
}

# Values from first to last in steps, inside the range {low high}
proc pick::steps {first last step range} {
    lassign $range low high
    set values {}
    for {set i 0} {$first + $i * $step <= $last + 1e-9} {incr i} {
        set value [expr {$first + $i * $step}]
        if {$value >= $low - 1e-9 && $value <= $high + 1e-9} { lappend values $value }
    }
    return $values
}

# Coarse grid over the three ranges, then two finer grids, each two steps of the one
# before either side of its choice at a fifth of the step. One coarse offset step moves
# VCTRL by several millivolts, a few per cent of frequency. Returns {thermal offset gain score}.
proc pick::sweep {rows} {
    variable thermal_range
    variable offset_range
    variable gain_range
    set ranges [list $thermal_range $offset_range $gain_range]
    set axes {}
    set sizes {}
    foreach range $ranges {
        lassign $range first last step
        lappend axes [steps $first $last $step [list $first $last]]
        lappend sizes $step
    }
    set best {}
    for {set level 0} {$level < 3} {incr level} {
        if {$level > 0} {
            set axes {}
            set finer {}
            foreach range $ranges size $sizes centre [lrange $best 0 2] {
                set step [expr {$size / 5.0}]
                lappend axes [steps [expr {$centre - 2 * $size}] [expr {$centre + 2 * $size}] $step [lrange $range 0 1]]
                lappend finer $step
            }
            set sizes $finer
        }
        set points [grid $rows {*}$axes]
        if {$level == 0} { lappend points {*}[nulled_grid $rows [lindex $axes 0] [lindex $axes 2]] }
        if {$points eq {}} { error "sweep: no point of the grid stays inside the sensor table and the chain's headroom" }
        set best [choose $points]
    }
    return [lrange $best 0 3]
}

# Drawn lengths in um at the chain's width; the totals are effective lengths.
#   VCT = (1 - k) VEB + k VREG, VR = g VCT
#   thermal = g (1 - k), offset = g k VREG
# Thermal gain, offset and G of a set of drawn lengths, as lengths wrote them
proc pick::parameters {lengths} {
    variable vreg
    variable tap_length
    variable divider_total
    variable string_total
    variable opamp_input
    variable end_length
    foreach name {l_ctat_bottom l_buffer_ground l_opamp_feedback} {
        if {![dict exists $lengths $name]} { error "parameters: no $name" }
    }
    set weight [expr {([dict get $lengths l_ctat_bottom] + $end_length) / $divider_total}]
    set lower [expr {$string_total - $tap_length - $end_length}]
    set gain [expr {$lower / ([dict get $lengths l_buffer_ground] + $end_length)}]
    set opamp_gain [expr {([dict get $lengths l_opamp_feedback] + $end_length) / ($opamp_input + $end_length)}]
    return [list [expr {$gain * (1.0 - $weight)}] [expr {$gain * $weight * $vreg}] $opamp_gain]
}

# .param lines of a trim include
proc pick::read_trim {path} {
    if {![file readable $path]} { error "read_trim: cannot read $path" }
    set handle [open $path]
    set lengths {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} { error "read_trim: $path: not a number: $line" }
            dict set lengths $name $value
        }
    }
    close $handle
    return $lengths
}

# The freq bench's VCTRL against the chain's prediction for the trim it ran, in V, for
# each corner at 27 C. The op-amp's offset and the chain's loading, which the block runs
# leave out, land here, and every temperature of the corner carries the same term.
proc pick::add_chain_terms {rows benches trim} {
    lassign [parameters $trim] thermal offset gain
    set terms {}
    foreach row $rows {
        set corner [dict get $row corner]
        if {abs([dict get $row temp] - 27) > 0.01 || ![dict exists $benches $corner]} continue
        lassign [chain $row $thermal $offset $gain] vthrm vps vctrl
        dict set terms $corner [expr {[dict get $benches $corner] - $vctrl}]
    }
    set result {}
    foreach row $rows {
        set corner [dict get $row corner]
        if {![dict exists $terms $corner]} { error "add_chain_terms: no freq bench VCTRL at $corner 27 C" }
        lappend result [dict replace $row chain [dict get $terms $corner]]
    }
    return $result
}

# runs/pick_bench.csv: "# trim NAME VALUE" lines, then corner,vctrl; returns {benches trim}
proc pick::read_bench {path} {
    if {![file readable $path]} { error "read_bench: cannot read $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set trim {}
    set benches {}
    set header 0
    foreach line $lines {
        if {[regexp {^# trim (\w+) (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} { error "read_bench: $path: bad trim line: $line" }
            dict set trim $name $value
        } elseif {[string match #* $line]} {
            continue
        } elseif {!$header} {
            if {$line ne "corner,vctrl"} { error "read_bench: $path: unexpected header $line" }
            set header 1
        } else {
            set cells [split $line ,]
            if {[llength $cells] != 2 || ![string is double -strict [lindex $cells 1]] || ![is_name [lindex $cells 0]]} {
                error "read_bench: $path: bad row: $line"
            }
            dict set benches [lindex $cells 0] [lindex $cells 1]
        }
    }
    if {!$header || [dict size $benches] == 0 || [dict size $trim] == 0} { error "read_bench: $path: no trim or no rows" }
    return [list $benches $trim]
}

proc pick::lengths {thermal offset opamp_gain} {
    variable vreg
    variable tap_length
    variable divider_total
    variable string_total
    variable opamp_input
    variable end_length
    if {![buildable $thermal $offset]} {
        error "lengths: no divider gives thermal $thermal and offset $offset"
    }
    set gain [expr {$thermal + $offset / $vreg}]
    set weight [expr {$offset / $vreg / $gain}]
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
        if {$value < 0.0} { error "lengths: $name would be [format %.2f $value] um" }
        dict set result $name [format %.2f $value]
    }
    return $result
}

proc pick::write_include {path lengths} {
    variable resistor_width
    set handle [open $path w]
    puts $handle "* Generated file: written by scripts/pick_resistors.tcl from runs/pick.csv; make pick rewrites it"
    puts $handle "* res_high_po lengths in um, all at W = $resistor_width um"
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

# Corners of a limits file: {name process res cap vdd dvdd} for each [[corner]], res and
# cap "typ" where the corner leaves them out
proc pick::corners {path} {
    if {![file readable $path]} { error "corners: cannot read $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set result {}
    set current {}
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne {}} {
                foreach key {name process vdd dvdd} {
                    if {![dict exists $current $key]} { error "corners: $path: a corner without $key" }
                }
                lappend result [lmap key {name process res cap vdd dvdd} { dict get $current $key }]
            }
            set current [expr {$line eq {[[corner]]} ? [dict create res typ cap typ] : {}}]
            continue
        }
        if {$current eq {} || $line eq {} || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { error "corners: $path: cannot read: $line" }
        if {$key in {name process res cap}} {
            if {![regexp {^"([a-z_]+)"$} $value -> word]} { error "corners: $path: cannot read: $line" }
            dict set current $key $word
        } elseif {$key eq "vdd"} {
            if {![string is double -strict $value]} { error "corners: $path: cannot read: $line" }
            dict set current vdd $value
        } elseif {$key eq "params"} {
            if {![regexp {dvdd\s*=\s*([0-9.]+)} $value -> dvdd]} { error "corners: $path: no dvdd in: $line" }
            dict set current dvdd $dvdd
        }
    }
    if {$result eq {}} { error "corners: $path: no corners" }
    return $result
}

# Kit standard cells that a deck instantiates, copied from the kit's netlist as the
# sign-off supplies them
proc pick::kit_cells {text} {
    set names [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]]
    if {$names eq {}} { return {} }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set handle [open $path]
    set cards [split [read $handle] \n]
    close $handle
    set result {}
    foreach name $names {
        set start [lsearch -regexp $cards "^\\.subckt $name\\s"]
        if {$start < 0} { error "kit_cells: no $name in $path" }
        set end [lsearch -start $start -regexp $cards {^\.ends}]
        lappend result {*}[lrange $cards $start $end]
    }
    return [join $result \n]
}

# The model cards that the sign-off loads for a corner: the kit's section for the
# process with every include made absolute, and the passive files swapped for the
# corner's res and cap, which the kit pairs with typical transistors only
proc pick::header {process res cap} {
    set library [library]
    set folder [file dirname $library]
    set handle [open $library]
    set cards [split [read $handle] \n]
    close $handle
    set start [lsearch -regexp $cards "^\\.lib $process\\s*\$"]
    if {$start < 0} { error "header: no section $process in $library" }
    set lines {}
    foreach line [lrange $cards [expr {$start + 1}] end] {
        if {[regexp {^\.endl} $line]} break
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend lines ".include [file join $folder $file]"
        } elseif {[regexp {^\.lib\s} $line]} {
            error "header: section $process calls another section"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {$res ne "typ" || $cap ne "typ"} {
        if {$res eq "typ" || $cap eq "typ"} { error "header: res $res and cap $cap must move together" }
        if {![string match *res_nom* $text]} { error "header: section $process names no passive corner" }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    return $text
}

# Runs decks in their folders, at most limit ngspice at once, and returns
# {deck output ...}. A deck that fails, prints an error, or runs without HSPICE
# compatibility fails them all.
proc pick::simulate {decks limit} {
    variable jobs
    set jobs [dict create waiting $decks running 0 outputs {} failures {}]
    while {[dict get $jobs waiting] ne {} || [dict get $jobs running] > 0} {
        while {[dict get $jobs waiting] ne {} && [dict get $jobs running] < $limit} {
            set waiting [dict get $jobs waiting]
            set deck [lindex $waiting 0]
            dict set jobs waiting [lrange $waiting 1 end]
            set channel [open |[list sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh \
                [file dirname $deck] [file tail $deck]] r]
            fconfigure $channel -blocking 0
            dict set jobs output,$channel {}
            fileevent $channel readable [list pick::collect $channel $deck]
            dict incr jobs running
        }
        vwait pick::jobs
    }
    if {[dict get $jobs failures] ne {}} { error "simulate: [join [dict get $jobs failures] {; }]" }
    return [dict get $jobs outputs]
}

proc pick::collect {channel deck} {
    variable jobs
    dict append jobs output,$channel [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set output [dict get $jobs output,$channel]
    dict unset jobs output,$channel
    set log [file rootname $deck].log
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle
    if {[catch {close $channel} message]} {
        dict lappend jobs failures "ngspice failed on $deck (see $log)"
    } elseif {![string match "*Compatibility modes selected: hs a*" $output]} {
        dict lappend jobs failures "ngspice ran $deck without HSPICE compatibility"
    } else {
        # a failed measure is a missing point, which the caller counts
        foreach line [split $output \n] {
            if {[regexp {^\s*(Error|ERROR)\y} $line] && ![regexp {^\s*Error: measure\s} $line]} {
                dict lappend jobs failures "$deck: [string trim $line]"
                break
            }
        }
    }
    dict lappend jobs outputs $deck $output
    dict incr jobs running -1
}

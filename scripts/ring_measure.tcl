# Readings of the ring, sensor and pick runs of make rings

# two runs this far apart in frequency, within a few millivolts, are two modes
set jump_ratio 2.0

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc number_or_fail {value what} {
    if {![string is double -strict $value]} { error "$what: not a number: $value" }
    return $value
}

# Runs of one ring deck: {vctrl frequency} pairs, frequency 0 once the ring has stopped
proc ring_results {log} {
    set results {}
    foreach line [split [read_text $log] \n] {
        if {[lindex $line 0] ne "ringrun"} continue
        if {[lindex $line 2] eq "stopped"} {
            lappend results [list [number_or_fail [lindex $line 1] $log] 0]
            continue
        }
        if {[llength $line] != 4} { error "ring_results: $log: unparsed line: $line" }
        lappend results [lmap value [lrange $line 1 2] { number_or_fail $value $log }]
    }
    if {$results eq {}} { error "ring_results: no ring run in $log" }
    return $results
}

# Adjacent runs around the target, sorted by VCTRL; every candidate slows as VCTRL rises
proc bracket {results target} {
    set sorted [lsort -real -index 0 $results]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        set low [lindex $sorted [expr {$i - 1}]]
        set high [lindex $sorted $i]
        if {[lindex $low 1] >= $target && [lindex $high 1] < $target} { return [list $low $high] }
    }
    return {}
}

proc jumps {pair} {
    global jump_ratio
    lassign $pair low high
    expr {[lindex $high 1] <= 0 || [lindex $low 1] / [lindex $high 1] > $jump_ratio}
}

# The target point of a finished search: {reached vctrl sensitivity}, reached being yes,
# jump (no VCTRL gives the target, the last run of the fast mode stands) or no (too slow
# at VCTRL = 0)
proc found {results target} {
    set pair [bracket $results $target]
    if {$pair eq {}} {
        set sorted [lsort -real -index 0 $results]
        if {[lindex $sorted 0 0] > 0 || [lindex $sorted 0 1] >= $target} { error "found: search ended without a bracket" }
        return [list no 0.0 0.0]
    }
    lassign $pair low high
    if {[jumps $pair]} { return [list jump [lindex $low 0] 0.0] }
    return [list yes {*}[pick::crossing [list [lindex $low 0] [lindex $high 0]] \
        [list [lindex $low 1] [lindex $high 1]] $target]]
}

# Final run of one point: frequency, duty, supply current in uA, CPU seconds of the
# transient, and {vds vdsat} of each probe
proc final_results {log probes} {
    set text [read_text $log]
    set runs [ring_results $log]
    if {[llength $runs] != 1} { error "final_results: $log: [llength $runs] runs" }
    set frequency [lindex $runs 0 1]
    set result [dict create frequency $frequency duty {} supply {} cpu {} probes {}]
    if {$frequency <= 0} { return $result }
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            ringduty { dict set result duty [number_or_fail [lindex $line 1] $log] }
            ringsupply { dict set result supply [expr {-1e6 * [number_or_fail [lindex $line 1] $log]}] }
            ringprobe {
                lassign $line - device vds vdsat
                dict set result probes $device [list [number_or_fail $vds $log] [expr {abs([number_or_fail $vdsat $log])}]]
            }
        }
        if {[regexp {Transient analysis time\s*=\s*(\S+)} $line -> seconds]} { dict set result cpu $seconds }
    }
    foreach field {duty supply cpu} {
        if {[dict get $result $field] eq {}} { error "final_results: $log: no $field" }
    }
    foreach probe $probes {
        if {![dict exists $result probes [lindex $probe 0]]} { error "final_results: $log: no probe [lindex $probe 0]" }
    }
    return $result
}

# A sensor run's VTHRM sweep and its VPS
proc sensor_results {log} {
    set vthrm {}
    set vps {}
    foreach line [split [read_text $log] \n] {
        if {[lindex $line 0] ne "sensorrun"} continue
        switch -- [lindex $line 1] {
            vthrm { set vthrm [lmap value [lrange $line 2 end] { number_or_fail $value $log }] }
            vps { set vps [lmap value [lrange $line 2 end] { number_or_fail $value $log }] }
        }
    }
    if {[llength $vthrm] < 2 || [llength $vthrm] != [llength $vps]} { error "sensor_results: no sensor transfer in $log" }
    list $vthrm $vps
}

# Mean and sample sigma of a list
proc sigma_over_mean {values} {
    set count [llength $values]
    if {$count < 2} { error "sigma_over_mean: [llength $values] values" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set square [tcl::mathop::+ {*}[lmap value $values { expr {($value - $mean) ** 2} }]]
    list $mean [expr {sqrt($square / ($count - 1))}]
}

# One pick's output: {thermal offset gain score} and its rows {corner temp vthrm vps vctrl
# target error}, or {} where no point of the grid stays inside the limits
proc pick_results {output} {
    set head {}
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^thermal gain (\S+), offset (\S+) V, G (\S+) \(corner gain \S+\), score (\S+)$} $line -> thermal offset gain score]} {
            set head [list $thermal $offset $gain $score]
        } elseif {[regexp {^\s+(\w+)\s+(-?\d+) C\s+VTHRM (\S+) V\s+VPS (\S+) V\s+VCTRL (\S+) V\s+target (\S+) V\s+error (\S+) %$} $line -> corner temp vthrm vps vctrl target error]} {
            lappend rows [list $corner $temp $vthrm $vps $vctrl $target $error]
        }
    }
    if {$head eq {}} {
        if {[string match "*sweep: no point of the grid*" $output]} { return {} }
        error "pick_results: unparsed pick output: [string range $output 0 300]"
    }
    if {$rows eq {}} { error "pick_results: a pick without rows" }
    list $head $rows
}

# Measurements of the model bench on what its runs print: the figures of a run, and the
# ring's start and settling after release

namespace eval model {}

# Lines "WORD NAME VALUE" that a run echoed, as a dict of NAME to VALUE; each name
# wanted must be there once, as a finite number
proc model::figures {output word names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\S+) (\S+)$} [string trim $line] -> first name value] && $first eq $word} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "model: no '$word $name' was printed" }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "model: '$word $name' is not a number: $value"
        }
    }
    return $found
}

proc model::freq_figure {output} {
    foreach line [split $output \n] {
        if {[regexp {^freq_mhz = (\S+)$} $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "model: the freq bench printed no freq_mhz"
}

# The ring's start and settling after release. The running ring starts at the first
# rise whose period is under twice the settled one; an earlier rise is a lone pulse.
# Its frequency then settles as A + B exp(-t / SETTLE). The fit starts at the extreme
# cycle that the last ones move away from (the peak of an overshoot, or the slowest
# cycle of a rise), and takes SETTLE from a grid, with A and B by least squares.
proc model::ring_start {rises frequency} {
    for {set index 0} {$index < [llength $rises] - 1} {incr index} {
        if {[lindex $rises $index+1] - [lindex $rises $index] < 2.0 / $frequency} { return $index }
    }
    error "model: the ring never ran at more than half its frequency after release"
}

proc model::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc model::settle_fit {rises} {
    set times {}
    set frequencies {}
    for {set index 0} {$index < [llength $rises] - 1} {incr index} {
        set period [expr {[lindex $rises $index+1] - [lindex $rises $index]}]
        lappend times [expr {([lindex $rises $index+1] + [lindex $rises $index]) / 2.0 - [lindex $rises 0]}]
        lappend frequencies [expr {1.0 / $period}]
    }
    if {[llength $frequencies] < 14} { error "model: only [llength $frequencies] cycles after the start" }
    set falling [expr {[model::mean [lrange $frequencies end-4 end]] < [model::mean [lrange $frequencies end-9 end-5]]}]
    set extreme 0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set value [lindex $frequencies $index]
        if {$falling ? $value > [lindex $frequencies $extreme] : $value < [lindex $frequencies $extreme]} {
            set extreme $index
        }
    }
    set times [lrange $times $extreme end]
    set frequencies [lrange $frequencies $extreme end]
    if {[llength $times] < 4} { error "model: only [llength $times] cycles to fit the frequency's settling" }

    set best {}
    for {set step 0} {$step <= 200} {incr step} {
        set settle [expr {30e-9 * 10.0 ** ($step / 80.0)}]
        set shapes [lmap time $times { expr {exp(-$time / $settle)} }]
        set mean_shape [model::mean $shapes]
        set mean_frequency [model::mean $frequencies]
        set covariance 0.0
        set variance 0.0
        foreach shape $shapes frequency $frequencies {
            set covariance [expr {$covariance + ($shape - $mean_shape) * ($frequency - $mean_frequency)}]
            set variance [expr {$variance + ($shape - $mean_shape) ** 2}]
        }
        set scale [expr {$covariance / $variance}]
        set final [expr {$mean_frequency - $scale * $mean_shape}]
        set residual 0.0
        foreach shape $shapes frequency $frequencies {
            set residual [expr {$residual + ($frequency - $final - $scale * $shape) ** 2}]
        }
        if {$best eq {} || $residual < [lindex $best 0]} { set best [list $residual $settle $final $scale] }
    }
    lassign $best residual settle final scale
    if {$settle > 9e-6} { error "model: no settling time constant under 9 us fits the cycles after the start" }
    if {$final <= 0.0} { error "model: the settling fit gives no final frequency" }
    list $settle [expr {($final + $scale) / $final}]
}

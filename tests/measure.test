# Tests of the bench measurements in benches/measure

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests]
file mkdir $scratch

# run a case deck through ngspice and return its name = value lines as a dict
proc figures {name} {
    global here root scratch
    set handle [open [file join $here cases $name.sp]]
    set text [string map [list @ROOT@ $root] [read $handle]]
    close $handle
    set deck [file join $scratch $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*"?(\w+) = ([-+0-9.eE]+)"?\s*$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test clock-known {24 MHz at 40 % duty} -body {
    set f [figures clock_known]
    list [dict get $f cycles] [near [dict get $f frequency] 24.0e6 2e3] \
        [near [dict get $f frequency_error] 4.0 0.02] [near [dict get $f duty_worst] -10.0 0.05]
} -result {23 1 1 1}
test clock-swapped {the inverted clock reads 60 % duty} -body {
    set f [figures clock_swapped]
    list [near [dict get $f frequency] 24.0e6 2e3] [near [dict get $f duty_worst] 10.0 0.05]
} -result {1 1}
test clock-slow-first {one slow cycle first is the worst} -body {
    set f [figures clock_slow_first]
    list [dict get $f cycles] [near [dict get $f frequency_error] 9.09 0.05]
} -result {4 1}
test clock-slow-last {one slow cycle last is the worst} -body {
    set f [figures clock_slow_last]
    list [dict get $f cycles] [near [dict get $f frequency_error] 9.09 0.05]
} -result {4 1}
test clock-two-windows {the worst cycle of a later window counts} -body {
    set f [figures clock_two_windows]
    list [dict get $f cycles] [near [dict get $f frequency_error] 9.09 0.05] [near [dict get $f frequency] 24.59e6 0.01e6]
} -result {4 1 1}
test clock-flat {no edges give no cycles} -body {
    dict get [figures clock_flat] cycles
} -result 0

test drift-cold {worst at -40 C} -body {
    set f [figures drift_cold]
    list [dict get $f valid] [near [dict get $f drift] 4.0 1e-6] [dict get $f worst]
} -result {1 1 -40}
test drift-hot {worst at 125 C} -body {
    set f [figures drift_hot]
    list [dict get $f valid] [near [dict get $f drift] 4.0 1e-6] [dict get $f worst]
} -result {1 1 125}
test drift-no-reference {no 27 C run is not valid} -body {
    dict get [figures drift_no_reference] valid
} -result 0
test drift-failed-run {a run without frequency is not valid} -body {
    dict get [figures drift_failed_run] valid
} -result 0

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

# Tests of the readings of make rings

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pick.tcl]
source [file join $here .. scripts ring_measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
proc case_file {name} { file join $::here cases $name }

# ring runs
test ring-runs {runs and a stopped ring, in their order} -body {
    ring_results [case_file ring_run.log]
} -result {{0.3000 4.8E+07} {0.3200 5.2E+07} {0.3400 0}}
test ring-garbled {a word for a frequency fails} -body {
    ring_results [case_file ring_run_garbled.log]
} -returnCodes error -match glob -result {*not a number*}
test ring-missing {a missing log fails} -body {
    ring_results [case_file no_such_run.log]
} -returnCodes error -match glob -result {*no such file*}
test ring-empty {a log without runs fails} -body {
    ring_results [case_file sensor_run.log]
} -returnCodes error -match glob -result {*no ring run*}

# the target point of a search: ln f interpolated, the ring slows as VCTRL rises
proc ring {control} { expr {50e6 * exp(-($control - 0.35) * 8.0)} }
test found-known {VCTRL and sensitivity of a known ring, runs in either order} -body {
    set runs [list [list 0.34 [ring 0.34]] [list 0.36 [ring 0.36]] [list 0.30 [ring 0.30]]]
    lassign [found $runs 50e6] reached control sensitivity
    lassign [found [lreverse $runs] 50e6] - reversed
    list $reached [near $control 0.35 1e-9] [near $sensitivity 0.8 1e-9] [near $reversed 0.35 1e-9]
} -result {yes 1 1 1}
test found-jump {a fall by more than a factor of two between two runs is a jump} -body {
    found {{0.300 60e6} {0.302 20e6}} 50e6
} -result {jump 0.300 0.0}
test found-stopped {a ring that stops above the target is a jump} -body {
    lindex [found {{0.300 60e6} {0.303 0}} 50e6] 0
} -result jump
test found-slow {a ring too slow at VCTRL = 0 is reported as such} -body {
    found {{0.0 20e6} {0.1 10e6}} 25e6
} -result {no 0.0 0.0}
test found-no-bracket {a search left above the target fails} -body {
    found {{0.3 60e6} {0.4 55e6}} 50e6
} -returnCodes error -match glob -result {*without a bracket*}

# final runs
test final-known {frequency, duty, current in uA, CPU and the probe} -body {
    set result [final_results [case_file ring_final.log] {{msn1 n ns1 fall}}]
    list [near [dict get $result duty] 0.465696 1e-9] [near [dict get $result supply] 19.248 1e-9] \
        [dict get $result cpu] [dict get $result probes msn1]
} -result {1 1 5.40374 {0.192684 0.0951449}}
test final-no-duty {a final run without its duty fails} -body {
    final_results [case_file ring_final_no_duty.log] {{msn1 n ns1 fall}}
} -returnCodes error -match glob -result {*no duty*}
test final-no-probe {a probe the log lacks fails} -body {
    final_results [case_file ring_final.log] {{msp1 p ps1 rise}}
} -returnCodes error -match glob -result {*no probe msp1*}

# sensor runs
test sensor-known {the sweep and VPS from their first point} -body {
    sensor_results [case_file sensor_run.log]
} -result {{1.8 1.85 1.9} {1.0 1.04 1.08}}
test sensor-short {a VPS shorter than its sweep fails} -body {
    sensor_results [case_file sensor_run_short.log]
} -returnCodes error -match glob -result {*no sensor transfer*}

# mismatch
test sigma-known {sample sigma of a known list} -body {
    lassign [sigma_over_mean {1.0 2.0 3.0 4.0}] mean sigma
    list [near $mean 2.5 1e-12] [near $sigma [expr {sqrt(5.0 / 3.0)}] 1e-12]
} -result {1 1}
test sigma-one {one value has no sigma} -body {
    sigma_over_mean {1.0}
} -returnCodes error -match glob -result {*1 values*}

# pick output
test pick-known {head and rows of a pick} -body {
    lassign [pick_results [tcltest::viewFile [case_file pick_output.txt]]] head rows
    list $head [llength $rows] [lindex $rows 1]
} -result {{0.762 1.7060 1.720 20.807} 2 {tt 27 2.2534 1.5547 0.3602 0.3570 -2.42}}
test pick-none {a sweep with no point left gives nothing} -body {
    pick_results "error: sweep: no point of the grid stays inside the sensor table and the chain's headroom"
} -result {}
test pick-garbled {an output without a head fails} -body {
    pick_results "thermal gain high"
} -returnCodes error -match glob -result {*unparsed*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

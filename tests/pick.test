# Tests of the resistor picking and its measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pick.tcl]
set pick::opamp_gain 1.2
set pick::tap_length 0.0
set pick::end_length 0.0

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# interpolation
test interpolate-known {midpoint of a segment} -body {
    near [pick::interpolate {1 2 3} {10 20 40} 2.5] 30 1e-12
} -result 1
test interpolate-outside {a point outside the table fails} -body {
    pick::interpolate {1 2 3} {10 20 40} 3.5
} -returnCodes error -match glob -result {*outside*}

# crossing of the ring runs
proc ring {control} { expr {25e6 * exp(-($control - 0.3) * 7.0)} }
test crossing-known {VCTRL and sensitivity of a known ring} -body {
    lassign [pick::crossing {0.25 0.30 0.35} [list [ring 0.25] [ring 0.30] [ring 0.35]] 25e6] control sensitivity
    list [near $control 0.3 1e-9] [near $sensitivity 0.7 1e-9]
} -result {1 1}
test crossing-order {runs given in falling VCTRL give the same answer} -body {
    lassign [pick::crossing {0.35 0.25} [list [ring 0.35] [ring 0.25]] [ring 0.28]] control sensitivity
    list [near $control 0.28 1e-9] [near $sensitivity 0.7 1e-9]
} -result {1 1}
test crossing-sign {a ring that speeds up with VCTRL gives a negative sensitivity} -body {
    lassign [pick::crossing {0.2 0.4} {20e6 30e6} 25e6] control sensitivity
    expr {$sensitivity < 0 && $control > 0.2 && $control < 0.4}
} -result 1
test crossing-unbracketed {a target outside the runs fails} -body {
    pick::crossing {0.25 0.30} [list [ring 0.25] [ring 0.30]] 50e6
} -returnCodes error -match glob -result {*not bracketed*}
test crossing-missing {a run without a frequency fails} -body {
    pick::crossing {0.25 0.30} [list [ring 0.25] {}] 25e6
} -returnCodes error -match glob -result {*bad point*}

# worst error
test worst-later {larger magnitude second} -body { pick::worst {2.0 -5.0} } -result {1 -5.0}
test worst-earlier {larger magnitude first} -body { pick::worst {-5.0 2.0} } -result {0 -5.0}
test worst-tie {equal magnitudes keep the first} -body { pick::worst {3.0 -3.0} } -result {0 3.0}
test worst-tie-reversed {equal magnitudes keep the first, other order} -body { pick::worst {-3.0 3.0} } -result {0 -3.0}
test worst-garbled {a word among the values fails} -body { pick::worst {1.0 x} } -returnCodes error -match glob -result {*not a number*}

# score: the larger of the drift from 27 C and the 27 C error
proc temps {args} { lmap t $args { dict create temp $t } }
set bench_offset $pick::bench_offset
set pick::bench_offset 0.0
test score-drift {drift from 27 C decides} -body {
    near [pick::score [temps -40 27 125] {2.0 -1.0 0.5}] 3.0 1e-9
} -result 1
test score-reference {the 27 C error decides} -body {
    near [pick::score [temps -40 27 125] {0.5 2.5 1.0}] 2.5 1e-9
} -result 1
test score-sign {a drift below the 27 C point counts by its size} -body {
    near [pick::score [temps -40 27 125] {-4.0 0.0 1.0}] 4.0 1e-9
} -result 1
test score-order {the 27 C row is found wherever it stands} -body {
    near [pick::score [temps 27 -40 125] {-1.0 2.0 0.5}] 3.0 1e-9
} -result 1
test score-no-reference {a table without 27 C fails} -body {
    pick::score [temps -40 125] {1.0 2.0}
} -returnCodes error -match glob -result {*no 27 C row*}
test score-short {fewer errors than rows fails} -body {
    pick::score [temps -40 27 125] {1.0 2.0}
} -returnCodes error -match glob -result {*rows*}
test score-bench {the bench offset adds to the 27 C error} -body {
    set pick::bench_offset 0.35
    near [pick::score [temps -40 27 125] {2.0 2.5 2.0}] 2.85 1e-9
} -cleanup { set pick::bench_offset 0.0 } -result 1
test score-bench-sign {the bench offset shrinks a negative 27 C error} -body {
    set pick::bench_offset 0.35
    near [pick::score [temps -40 27 125] {-2.0 -2.5 -2.0}] 2.15 1e-9
} -cleanup { set pick::bench_offset 0.0 } -result 1

# choosing among grid points {thermal offset score spread}
test choose-score {a lower score beyond the tie wins over a smaller spread} -body {
    lindex [pick::choose {{1 0 2.0 1.0} {2 0 1.0 3.0}}] 0
} -result 2
test choose-score-reversed {the same, other order} -body {
    lindex [pick::choose {{2 0 1.0 3.0} {1 0 2.0 1.0}}] 0
} -result 2
test choose-spread {within the tie the smaller spread wins} -body {
    lindex [pick::choose {{1 0 1.00 3.0} {2 0 1.04 1.0}}] 0
} -result 2
test choose-spread-reversed {the same, other order} -body {
    lindex [pick::choose {{2 0 1.04 1.0} {1 0 1.00 3.0}}] 0
} -result 2
test choose-tie {a full tie keeps the earlier point} -body {
    list [lindex [pick::choose {{1 0 1.0 2.0} {2 0 1.0 2.0}}] 0] [lindex [pick::choose {{2 0 1.0 2.0} {1 0 1.0 2.0}}] 0]
} -result {1 2}
test choose-garbled {a word in a point fails} -body {
    pick::choose {{1 0 x 2.0}}
} -returnCodes error -match glob -result {*not a number*}
test choose-short {a point without its spread fails} -body {
    pick::choose {{1 0 1.0}}
} -returnCodes error -match glob -result {*not a point*}
test choose-empty {no points fail} -body {
    pick::choose {}
} -returnCodes error -match glob -result {*no points*}

# table and sweep
test sweep-known {the made-up table's exact point is found} -body {
    set rows [pick::read_table [file join $here cases pick_known.csv]]
    lassign [pick::sweep $rows] thermal offset worst
    list [near $thermal 2.0 0.005] [near $offset 1.0 0.0025] [expr {$worst < 0.02}]
} -result {1 1 1}
test error-sign {a VCTRL above the target gives a negative frequency error} -body {
    set row [dict create vctrl25 0.3 sensitivity 0.7]
    near [pick::error_pct $row 0.31] -7.0 1e-9
} -result 1
test table-missing {a missing table fails} -body {
    pick::read_table [file join $here cases no_such_table.csv]
} -returnCodes error -match glob -result {*cannot read*}
test table-garbled {a word in a cell fails} -body {
    pick::read_table [file join $here cases pick_garbled.csv]
} -returnCodes error -match glob -result {*not a number*}
test table-short {a short row fails} -body {
    pick::read_table [file join $here cases pick_short_row.csv]
} -returnCodes error -match glob -result {*cells*}
test table-header {a misnamed column fails} -body {
    pick::read_table [file join $here cases pick_bad_header.csv]
} -returnCodes error -match glob -result {*header*}

# lengths
test lengths-known {divider and string for thermal 2, offset 1.5 V} -body {
    set saved [list $pick::divider_total $pick::string_total $pick::opamp_input]
    lassign {300.0 600.0 250.0} pick::divider_total pick::string_total pick::opamp_input
    set lengths [pick::lengths 2.0 1.5]
    lassign $saved pick::divider_total pick::string_total pick::opamp_input
    dict values $lengths
} -result {200.00 100.00 0.00 400.00 200.00 250.00 300.00}
test predict-tap {current through the tap raises VTHRM and so VCTRL} -body {
    set row [dict create veb 0.7 vthrm {1.5 3.5} vps {0.5 2.5}]
    set plain [pick::predict $row 2.0 1.0]
    set pick::tap_length 100.0
    set loaded [pick::predict $row 2.0 1.0]
    set pick::tap_length 0.0
    # VR = 2.4, Rtap 100 of 639: VTHRM = 2.4 + 100 (2.4 / 539 + (2.4 - VPS) / 278) solved with VPS = VTHRM - 1
    set vthrm [expr {(2.4 + 100 * (2.4 / 539.0 + 3.4 / 278.0)) / (1 + 100 / 278.0)}]
    list [near $plain [expr {2.2 * 1.4 - 1.2 * 2.4}] 1e-9] [near $loaded [expr {2.2 * ($vthrm - 1) - 1.2 * 2.4}] 1e-6]
} -result {1 1}
test lengths-ends {every drawn length gives up the resistor ends} -body {
    set saved [list $pick::divider_total $pick::string_total $pick::opamp_input]
    lassign {300.0 600.0 250.0} pick::divider_total pick::string_total pick::opamp_input
    set pick::end_length 1.0
    set lengths [pick::lengths 2.0 1.5]
    set pick::end_length 0.0
    lassign $saved pick::divider_total pick::string_total pick::opamp_input
    dict values $lengths
} -result {199.00 99.00 0.00 398.33 198.67 250.00 300.20}
test lengths-impossible {an offset with no divider fails} -body {
    pick::lengths 2.0 -0.5
} -returnCodes error -match glob -result {*no divider*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

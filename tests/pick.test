# Tests of the resistor picking and its measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pick.tcl]
set pick::tap_length 0.0
set pick::end_length 0.0
set pick::vthrm_ceiling 10.0
set pick::vps_headroom -10.0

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

# score: the largest of the corner, typical and drift terms, each over its bar
proc points {args} { lmap point $args { dict create corner [lindex $point 0] temp [lindex $point 1] } }
set bars [list $pick::corner_bar $pick::typical_bar $pick::drift_bar]
lassign {10.0 3.0 3.0} pick::corner_bar pick::typical_bar pick::drift_bar
test score-drift {a tt drift past its margin ranks behind the rest} -body {
    near [pick::score [points {tt -40} {tt 27} {tt 125}] {2.0 -1.0 0.5}] 11.0 1e-9
} -result 1
test score-typical {the tt 27 C error decides} -body {
    near [pick::score [points {tt -40} {tt 27} {tt 125}] {2.0 2.4 2.0}] 0.8 1e-9
} -result 1
test score-typical-first {tt kept within its margin beats better corners} -body {
    set kept [pick::score [points {tt -40} {tt 27} {fs -40}] {1.0 0.0 25.0}]
    set missed [pick::score [points {tt -40} {tt 27} {fs -40}] {2.7 0.0 5.0}]
    list [near $kept 2.5 1e-9] [expr {$kept < $missed}]
} -result {1 1}
test score-corner {the worst corner decides} -body {
    near [pick::score [points {tt -40} {tt 27} {slow -40} {fast 125}] {0.3 0.0 -7.0 5.0}] 0.7 1e-9
} -result 1
test score-corner-drift {a corner far from tt 27 C is no drift} -body {
    near [pick::score [points {tt -40} {tt 27} {sf 125}] {0.3 0.0 6.0}] 0.6 1e-9
} -result 1
test score-sign {a drift below the 27 C point counts by its size} -body {
    near [pick::score [points {tt -40} {tt 27} {tt 125}] {-4.5 0.0 1.0}] 11.5 1e-9
} -result 1
test score-order {the tt 27 C row is found wherever it stands} -body {
    list [near [pick::score [points {slow 27} {tt 27} {tt -40}] {1.0 -1.0 1.0}] 0.6666666667 1e-9] \
        [near [pick::score [points {tt -40} {slow 27} {tt 27}] {1.0 1.0 -1.0}] 0.6666666667 1e-9]
} -result {1 1}
test score-no-reference {a table without tt 27 C fails, even with 27 C at another corner} -body {
    pick::score [points {tt -40} {slow 27}] {1.0 2.0}
} -returnCodes error -match glob -result {*no tt 27 C row*}
test score-short {fewer errors than rows fails} -body {
    pick::score [points {tt -40} {tt 27} {tt 125}] {1.0 2.0}
} -returnCodes error -match glob -result {*rows*}

# choosing among grid points {thermal offset gain score spread}
test choose-score {a lower score beyond the tie wins over a smaller spread} -body {
    lindex [pick::choose {{1 0 1 0.50 1.0} {2 0 1 0.30 3.0}}] 0
} -result 2
test choose-score-reversed {the same, other order} -body {
    lindex [pick::choose {{2 0 1 0.30 3.0} {1 0 1 0.50 1.0}}] 0
} -result 2
test choose-spread {within the tie the smaller spread wins} -body {
    lindex [pick::choose {{1 0 1 0.300 3.0} {2 0 1 0.305 1.0}}] 0
} -result 2
test choose-spread-reversed {the same, other order} -body {
    lindex [pick::choose {{2 0 1 0.305 1.0} {1 0 1 0.300 3.0}}] 0
} -result 2
test choose-gain {the gain is carried with its point} -body {
    lrange [pick::choose {{1 0 2.5 0.2 1.0} {1 0 1.0 0.4 1.0}}] 0 2
} -result {1 0 2.5}
test choose-tie {a full tie keeps the earlier point} -body {
    list [lindex [pick::choose {{1 0 1 0.3 2.0} {2 0 1 0.3 2.0}}] 0] [lindex [pick::choose {{2 0 1 0.3 2.0} {1 0 1 0.3 2.0}}] 0]
} -result {1 2}
test choose-garbled {a word in a point fails} -body {
    pick::choose {{1 0 1 x 2.0}}
} -returnCodes error -match glob -result {*not a number*}
test choose-short {a point without its spread fails} -body {
    pick::choose {{1 0 1 0.3}}
} -returnCodes error -match glob -result {*not a point*}
test choose-empty {no points fail} -body {
    pick::choose {}
} -returnCodes error -match glob -result {*no points*}

# table and sweep
test sweep-known {the made-up table's exact point, G included, is found} -body {
    set rows [pick::read_table [file join $here cases pick_known.csv]]
    lassign [pick::sweep $rows] thermal offset gain worst
    list [near $thermal 2.0 0.002] [near $offset 1.0 0.001] [near $gain 1.5 0.01] [expr {$worst < 0.005}]
} -result {1 1 1 1}
test sweep-unequal {unequal worst points give one answer in either row order} -body {
    set forward [pick::sweep [pick::read_table [file join $here cases pick_unequal.csv]]]
    set backward [pick::sweep [pick::read_table [file join $here cases pick_unequal_reversed.csv]]]
    list [expr {$forward eq $backward}] [expr {[lindex $forward 3] > 0.05}]
} -result {1 1}
test sweep-ceiling {no row's VTHRM passes the buffer's ceiling} -body {
    set pick::vthrm_ceiling 2.55
    set rows [pick::read_table [file join $here cases pick_known.csv]]
    lassign [pick::sweep $rows] thermal offset gain worst
    set highest [tcl::mathfunc::max {*}[lmap row $rows { lindex [pick::chain $row $thermal $offset $gain] 0 }]]
    list [expr {$highest <= 2.55}] [expr {$worst > 0.005}]
} -cleanup { set pick::vthrm_ceiling 10.0 } -result {1 1}
test sweep-headroom {a VPS too close to VREG everywhere leaves no point} -body {
    set pick::vps_headroom 1.0
    pick::sweep [pick::read_table [file join $here cases pick_known.csv]]
} -cleanup { set pick::vps_headroom -10.0 } -returnCodes error -match glob -result {*headroom*}
test error-sign {a VCTRL above the target gives a negative frequency error} -body {
    set row [dict create vctrl25 0.3 sensitivity 0.7]
    near [pick::error_pct $row 0.31] -7.0 1e-9
} -result 1
test error-bench {the bench term adds to the error} -body {
    set row [dict create vctrl25 0.3 sensitivity 0.7 bench 0.4]
    near [pick::error_pct $row 0.31] -6.6 1e-9
} -result 1
test sweep-bench {a bench term moves the offset so that the whole analog lands on 25 MHz} -body {
    set rows [lmap row [pick::read_table [file join $here cases pick_known.csv]] { dict set row bench 0.7 }]
    lassign [pick::sweep $rows] thermal offset gain worst
    # 0.7 % at 0.7 %/mV is 1 mV of VCTRL more, from the offset alone
    list [near $thermal 2.0 0.002] [near $offset 1.001 0.001] [near $gain 1.5 0.01] [expr {$worst < 0.005}]
} -result {1 1 1 1}
test rings-no-bench {a candidate ring's rows carry no bench term} -body {
    set rows [lmap row [pick::read_table [file join $here cases pick_known.csv]] { dict set row bench 0.7 }]
    set rows [pick::replace_rings $rows [pick::read_rings [file join $here cases rings_known.csv] std15]]
    lsort -unique [lmap row $rows { dict get $row bench }]
} -result 0.0
test table-corners {rows keep their corner} -body {
    lmap row [pick::read_table [file join $here cases pick_known.csv]] { dict get $row corner }
} -result {tt tt tt slow fast}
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
test table-corner {a number where the corner stands fails} -body {
    pick::read_table [file join $here cases pick_bad_corner.csv]
} -returnCodes error -match glob -result {*corner name*}
test table-rail {a table from another VREG fails} -body {
    set path [file join [tcltest::temporaryDirectory] pick_rail.csv]
    set handle [open $path w]
    puts $handle "# vreg 1.8"
    puts -nonewline $handle [tcltest::viewFile [file join $here cases pick_known.csv]]
    close $handle
    pick::read_table $path
} -cleanup { file delete $path } -returnCodes error -match glob -result {*VREG 1.8*}

# ring tables from the candidate runs
test rings-known {a candidate's rows replace the pick's own ring runs} -body {
    set rows [pick::read_table [file join $here cases pick_known.csv]]
    set rows [pick::replace_rings $rows [pick::read_rings [file join $here cases rings_known.csv] std18]]
    lassign [pick::sweep $rows] thermal offset gain worst
    list [llength $rows] [near $thermal 2.0 0.002] [near $offset 1.0 0.001] [near $gain 2.0 0.01] [expr {$worst < 0.005}]
} -result {5 1 1 1 1}
test rings-candidate {only the named candidate's rows are read} -body {
    lmap ring [pick::read_rings [file join $here cases rings_known.csv] std15] { lindex $ring 2 }
} -result {0.600000 0.400000 0.200000 0.150000 0.650000}
test rings-unknown {a candidate without rows fails} -body {
    pick::read_rings [file join $here cases rings_known.csv] lvt15
} -returnCodes error -match glob -result {*no rows for candidate lvt15*}
test rings-missing {a missing ring table fails} -body {
    pick::read_rings [file join $here cases no_such_rings.csv] std15
} -returnCodes error -match glob -result {*cannot read*}
test rings-garbled {a word in a ring cell fails} -body {
    pick::read_rings [file join $here cases rings_garbled.csv] std15
} -returnCodes error -match glob -result {*not a number*}
test rings-no-block-run {a ring point without its block runs fails} -body {
    set rows [pick::read_table [file join $here cases pick_known.csv]]
    pick::replace_rings $rows {{sf 125 0.3 0.7}}
} -returnCodes error -match glob -result {*no block runs for sf at 125*}
test rings-script {the script scores a ring table and writes no include} -body {
    set include [file join [tcltest::temporaryDirectory] trim_from_rings.spice]
    file delete $include
    set output [exec tclsh [file join $here .. scripts pick_resistors.tcl] \
        --table [file join $here cases pick_known.csv] --include $include \
        --bench [file join $here cases pick_bench_script.csv] \
        --ring [file join $here cases rings_known.csv] --candidate std15]
    list [regexp {thermal gain [0-9.]+, offset [0-9.]+ V, G [0-9.]+ \(corner gain [0-9.]+\), score [0-9.]+} $output] \
        [llength [regexp -all -inline -line {error [-+][0-9.]+ %$} $output]] [file exists $include]
} -result {1 5 0}

# a sensitive ring whose tt point falls between the coarse offsets
proc shifted_rows {} {
    lmap row [pick::read_table [file join $::here cases pick_known.csv]] {
        dict set row sensitivity 5.0
        dict set row vctrl25 [expr {[dict get $row vctrl25] + 0.0123}]
    }
}
test null-offset {the offset that puts tt 27 C on target} -body {
    near [pick::null_offset [shifted_rows] 2.0 1.5] 1.0123 1e-6
} -result 1
test sweep-sensitive {a 5 %/mV ring still gets its tt point and its corners} -body {
    lassign [pick::sweep [shifted_rows]] thermal offset gain score
    list [near $offset 1.0123 0.0006] [expr {$score < 0.2}]
} -result {1 1}
test score-typical-missed {a tt 27 C miss ranks behind a drift miss, and by its size} -body {
    set small [pick::score [points {tt -40} {tt 27} {tt 125}] {3.0 3.0 3.0}]
    set large [pick::score [points {tt -40} {tt 27} {tt 125}] {6.0 6.0 6.0}]
    set drift [pick::score [points {tt -40} {tt 27} {tt 125}] {5.0 0.0 0.0}]
    list [near $small 21.0 1e-9] [expr {$large > $small}] [expr {$drift < $small}]
} -result {1 1 1}

# sensor tables from the candidate runs
test sensors-known {a sensor's transfer replaces the core's own, 0.1 V lower in VPS} -body {
    set rows [pick::read_table [file join $here cases pick_known.csv]]
    set lower [pick::replace_sensor $rows [pick::read_sensors [file join $here cases sensors_known.csv] low]]
    lmap row $rows other $lower {
        near [expr {[lindex [pick::chain $row 2.0 1.0 1.5] 1] - [lindex [pick::chain $other 2.0 1.0 1.5] 1]}] 0.1 1e-9
    }
} -result {1 1 1 1 1}
test sensors-missing-point {a pick row without its sensor run fails} -body {
    set rows [pick::read_table [file join $here cases pick_known.csv]]
    pick::replace_sensor $rows [pick::read_sensors [file join $here cases sensors_known.csv] short]
} -returnCodes error -match glob -result {*no sensor run for tt -40.0*}
test sensors-unknown {a sensor without rows fails} -body {
    pick::read_sensors [file join $here cases sensors_known.csv] s1w
} -returnCodes error -match glob -result {*no rows for sensor s1w*}
test sensors-garbled {a word in a sensor cell fails} -body {
    pick::read_sensors [file join $here cases sensors_garbled.csv] low
} -returnCodes error -match glob -result {*not a number*}
test sensors-missing {a missing sensor table fails} -body {
    pick::read_sensors [file join $here cases no_such_sensors.csv] low
} -returnCodes error -match glob -result {*cannot read*}
test vps-limit {a VPS limit under every row leaves no point, one above every row leaves the pick} -body {
    set rows [pick::read_table [file join $here cases pick_known.csv]]
    set pick::vps_limit 0.5
    set low [catch {pick::sweep $rows} message]
    set pick::vps_limit 10.0
    lassign [pick::sweep $rows] thermal offset gain worst
    set pick::vps_limit {}
    list $low [string match "*no point of the grid*" $message] [expr {$worst < 0.005}]
} -result {1 1 1}
test sensors-script {the script scores a sensor table under a VPS limit and writes no include} -body {
    set include [file join [tcltest::temporaryDirectory] trim_from_sensors.spice]
    file delete $include
    set output [exec tclsh [file join $here .. scripts pick_resistors.tcl] \
        --table [file join $here cases pick_known.csv] --include $include \
        --bench [file join $here cases pick_bench_script.csv] \
        --sensors [file join $here cases sensors_known.csv] --sensor low --vps-limit 9.0]
    list [regexp {sensor low from} $output] [regexp {VPS limit 9.0 V} $output] \
        [llength [regexp -all -inline -line {error [-+][0-9.]+ %$} $output]] [file exists $include]
} -result {1 1 5 0}
test sensors-script-limit {a VPS limit that is no number fails} -body {
    exec tclsh [file join $here .. scripts pick_resistors.tcl] --table [file join $here cases pick_known.csv] \
        --vps-limit high
} -returnCodes error -match glob -result {*usage*}

# trim parameters and the chain term from the freq bench
test parameters-roundtrip {parameters invert lengths} -body {
    set saved [list $pick::divider_total $pick::string_total $pick::opamp_input $pick::vreg]
    lassign {300.0 600.0 250.0 1.5} pick::divider_total pick::string_total pick::opamp_input pick::vreg
    lassign [pick::parameters [pick::lengths 2.0 1.5 1.2]] thermal offset gain
    lassign $saved pick::divider_total pick::string_total pick::opamp_input pick::vreg
    list [near $thermal 2.0 1e-3] [near $offset 1.5 1e-3] [near $gain 1.2 1e-3]
} -result {1 1 1}
test read-bench-known {trim lines and one VCTRL a corner} -body {
    lassign [pick::read_bench [file join $here cases pick_bench_known.csv]] benches trim
    list [dict get $benches tt] [dict get $benches slow] [dict size $trim]
} -result {0.2000 0.1500 7}
test read-bench-garbled {a cell that is no number fails} -body {
    pick::read_bench [file join $here cases pick_bench_garbled.csv]
} -returnCodes error -match glob -result {*bad row*}
test read-bench-missing {a missing bench table fails} -body {
    pick::read_bench [file join $here cases no_such_bench.csv]
} -returnCodes error -match glob -result {*cannot read*}
test chain-term {the 27 C row predicts the bench's VCTRL, other temperatures move with it} -body {
    set saved [list $pick::divider_total $pick::string_total $pick::opamp_input $pick::vreg]
    lassign {300.0 600.0 250.0 1.5} pick::divider_total pick::string_total pick::opamp_input pick::vreg
    lassign [pick::read_bench [file join $here cases pick_bench_known.csv]] benches trim
    set rows [list \
        [dict create corner tt temp 27 veb 0.7 vthrm {1.5 3.5} vps {0.5 2.5}] \
        [dict create corner tt temp -40 veb 0.8 vthrm {1.5 3.5} vps {0.5 2.5}] \
        [dict create corner slow temp 27 veb 0.7 vthrm {1.5 3.5} vps {0.45 2.45}]]
    set plain [lindex [pick::chain [lindex $rows 1] {*}[pick::parameters $trim]] 2]
    set rows [pick::add_chain_terms $rows $benches $trim]
    set parameters [pick::parameters $trim]
    set tt [lindex [pick::chain [lindex $rows 0] {*}$parameters] 2]
    set slow [lindex [pick::chain [lindex $rows 2] {*}$parameters] 2]
    set cold [lindex [pick::chain [lindex $rows 1] {*}$parameters] 2]
    lassign $saved pick::divider_total pick::string_total pick::opamp_input pick::vreg
    list [near $tt 0.2 1e-9] [near $slow 0.15 1e-9] [near [expr {$cold - $plain}] [dict get [lindex $rows 0] chain] 1e-9]
} -result {1 1 1}
test chain-term-missing {a corner without a bench VCTRL fails} -body {
    lassign [pick::read_bench [file join $here cases pick_bench_known.csv]] benches trim
    pick::add_chain_terms [list [dict create corner fs temp 27 veb 0.7 vthrm {1.5 3.5} vps {0.5 2.5}]] $benches $trim
} -returnCodes error -match glob -result {*no freq bench VCTRL at fs*}

# lengths
set saved [list $pick::divider_total $pick::string_total $pick::opamp_input $pick::vreg]
test lengths-known {divider and string for thermal 2, offset 1.5 V, G 1.2} -body {
    lassign {300.0 600.0 250.0 1.5} pick::divider_total pick::string_total pick::opamp_input pick::vreg
    dict values [pick::lengths 2.0 1.5 1.2]
} -cleanup { lassign $saved pick::divider_total pick::string_total pick::opamp_input pick::vreg } \
    -result {200.00 100.00 0.00 400.00 200.00 250.00 300.00}
test lengths-gain {the op-amp's feedback follows G} -body {
    lassign {300.0 600.0 250.0 1.5} pick::divider_total pick::string_total pick::opamp_input pick::vreg
    dict get [pick::lengths 2.0 1.5 2.4] l_opamp_feedback
} -cleanup { lassign $saved pick::divider_total pick::string_total pick::opamp_input pick::vreg } -result 600.00
test lengths-rail {the divider follows VREG} -body {
    lassign {300.0 600.0 250.0 1.8} pick::divider_total pick::string_total pick::opamp_input pick::vreg
    lrange [dict values [pick::lengths 2.0 1.8 1.2]] 0 1
} -cleanup { lassign $saved pick::divider_total pick::string_total pick::opamp_input pick::vreg } -result {200.00 100.00}
test predict-tap {current through the tap raises VTHRM and so VCTRL} -body {
    set row [dict create veb 0.7 vthrm {1.5 3.5} vps {0.5 2.5}]
    set totals [list $pick::string_total $pick::opamp_input]
    lassign {639.0 278.0} pick::string_total pick::opamp_input
    set plain [pick::predict $row 2.0 1.0 1.2]
    set pick::tap_length 100.0
    set loaded [pick::predict $row 2.0 1.0 1.2]
    set pick::tap_length 0.0
    lassign $totals pick::string_total pick::opamp_input
    # VR = 2.4, Rtap 100 of 639: VTHRM = 2.4 + 100 (2.4 / 539 + (2.4 - VPS) / 278) solved with VPS = VTHRM - 1
    set vthrm [expr {(2.4 + 100 * (2.4 / 539.0 + 3.4 / 278.0)) / (1 + 100 / 278.0)}]
    list [near $plain [expr {2.2 * 1.4 - 1.2 * 2.4}] 1e-9] [near $loaded [expr {2.2 * ($vthrm - 1) - 1.2 * 2.4}] 1e-6]
} -result {1 1}
test predict-gain {the corner gain scales the sensor's shift} -body {
    set low [dict create veb 0.7 vthrm {1.5 3.5} vps {0.5 2.5}]
    set high [dict create veb 0.7 vthrm {1.5 3.5} vps {0.6 2.6}]
    near [expr {[pick::predict $high 2.0 1.0 2.0] - [pick::predict $low 2.0 1.0 2.0]}] 0.3 1e-9
} -result 1
test lengths-ends {every drawn length gives up the resistor ends} -body {
    lassign {300.0 600.0 250.0 1.5} pick::divider_total pick::string_total pick::opamp_input pick::vreg
    set pick::end_length 1.0
    dict values [pick::lengths 2.0 1.5 1.2]
} -cleanup {
    set pick::end_length 0.0
    lassign $saved pick::divider_total pick::string_total pick::opamp_input pick::vreg
} -result {199.00 99.00 0.00 398.33 198.67 250.00 300.20}
test lengths-impossible {an offset with no divider fails} -body {
    pick::lengths 2.0 -0.5 1.2
} -returnCodes error -match glob -result {*no divider*}

# res_high_po ends from the kit's model
test ends-half {W = 0.5 um: 0.247 um of length bias and one head of 345.8 Ohm over weff + 0.1558} -body {
    set weff [expr {0.5 - 0.001 - 0.0672 * 0.19}]
    near [pick::ends 0.5] [expr {0.247 + 345.8312 / ($weff + 0.1558) * $weff / 325.0}] 1e-12
} -result 1
test ends-wide {a wider resistor has no narrow-width term} -body {
    near [pick::ends 2.0] [expr {0.247 + 345.8312 / (1.999 + 0.1558) * 1.999 / 325.0}] 1e-12
} -result 1
test ends-bad {a zero width fails} -body {
    pick::ends 0
} -returnCodes error -match glob -result {*bad width*}

# corners and their model cards
test corners-limits {the sign-off's five corners with their passives} -body {
    pick::corners [file join $here .. signoff rawtick.limits.toml]
} -result {{tt tt typ typ 3.3 1.8} {slow ss high high 3.0 1.62} {fast ff low low 3.6 1.98} {sf sf typ typ 3.0 1.62} {fs fs typ typ 3.6 1.98}}
test header-slow {slow loads ss transistors with high res and cap} -body {
    set text [pick::header ss high high]
    list [regexp {parameters_fet_ss\.spice} $text] [regexp {parameters_res_high\.spice} $text] \
        [regexp {res_high__cap_high__lin\.spice} $text] [regexp {res_nom|typical} $text]
} -result {1 1 1 0}
test header-mixed {res and cap apart fail} -body {
    pick::header tt high typ
} -returnCodes error -match glob -result {*move together*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed

#!/usr/bin/env tclsh
# Picks the chain's resistor lengths from runs/pick.csv
# usage: tclsh scripts/pick_resistors.tcl ?--table PATH? ?--bench PATH? ?--include PATH? ?--vreg VOLTS?
#                                         ?--ring PATH --candidate NAME? ?--sensors PATH --sensor NAME?
#                                         ?--vps-limit VOLTS?
# With --ring or --sensors, the candidate's rows stand in for the pick's own runs, and no
# include is written.

source [file join [file dirname [info script]] pick.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create --table [file join $root runs pick.csv] \
    --include [file join $root spice rawtick_trim.spice] --bench [file join $root runs pick_bench.csv] \
    --ring {} --candidate {} --sensors {} --sensor {}]
set bad [expr {[llength $argv] % 2}]
foreach {option value} $argv {
    if {$option eq "--vreg"} {
        set pick::vreg $value
    } elseif {$option eq "--vps-limit" && [string is double -strict $value]} {
        set pick::vps_limit $value
    } elseif {[dict exists $options $option]} {
        dict set options $option $value
    } else {
        set bad 1
    }
}
set ring [dict get $options --ring]
set candidate [dict get $options --candidate]
set sensors [dict get $options --sensors]
set sensor [dict get $options --sensor]
if {$bad || ($ring eq {}) != ($candidate eq {}) || ($sensors eq {}) != ($sensor eq {})} {
    puts stderr "usage: pick_resistors.tcl ?--table PATH? ?--bench PATH? ?--include PATH? ?--vreg VOLTS? ?--ring PATH --candidate NAME? ?--sensors PATH --sensor NAME? ?--vps-limit VOLTS?"
    exit 2
}

set rows [pick::read_table [dict get $options --table]]
lassign [pick::read_bench [dict get $options --bench]] benches trim
set rows [pick::add_chain_terms $rows $benches $trim]
dict for {corner term} [dict create {*}[concat {*}[lmap row $rows {
    expr {abs([dict get $row temp] - 27) < 0.01 ? [list [dict get $row corner] [dict get $row chain]] : [continue]}
}]]] {
    puts [format "chain term at %s: %+.2f mV from the freq bench" $corner [expr {1000.0 * $term}]]
}
if {$ring ne {}} {
    set rows [pick::replace_rings $rows [pick::read_rings $ring $candidate]]
    puts "ring runs of $candidate from $ring, [llength $rows] points"
}
if {$sensors ne {}} {
    set rows [pick::replace_sensor $rows [pick::read_sensors $sensors $sensor]]
    puts "sensor $sensor from $sensors"
}
if {$pick::vps_limit ne {}} { puts "VPS limit $pick::vps_limit V" }
lassign [pick::sweep $rows] thermal offset gain score
set lengths [pick::lengths $thermal $offset $gain]

puts [format "thermal gain %.3f, offset %.4f V, G %.3f (corner gain %.3f), score %.3f" \
    $thermal $offset $gain [expr {1.0 + $gain}] $score]
puts [format "  bars: every point %.0f %%, tt 27 C %.0f %%, tt drift %.0f %%" \
    $pick::corner_bar $pick::typical_bar $pick::drift_bar]
foreach row $rows {
    lassign [pick::chain $row $thermal $offset $gain] vthrm vps vctrl
    puts [format "  %-5s %5.0f C  VTHRM %.4f V  VPS %.4f V  VCTRL %.4f V  target %.4f V  error %+.2f %%" \
        [dict get $row corner] [dict get $row temp] $vthrm $vps $vctrl [dict get $row vctrl25] \
        [pick::error_pct $row $vctrl]]
}
dict for {name value} $lengths { puts "  $name = $value" }
if {$ring eq {} && $sensors eq {}} {
    pick::write_include [dict get $options --include] $lengths
    puts "wrote [dict get $options --include]"
}

#!/usr/bin/env tclsh
# Picks the chain's resistor lengths from runs/pick.csv

source [file join [file dirname [info script]] pick.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set table [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root runs pick.csv]}]
set include [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root spice rawtick_trim.spice]}]

set rows [pick::read_table $table]
lassign [pick::sweep $rows] thermal offset worst
set lengths [pick::lengths $thermal $offset]
pick::write_include $include $lengths

puts [format "thermal gain %.3f, offset %.3f V, predicted score %.2f %% (larger of drift from 27 C and the 27 C error with the bench offset of $pick::bench_offset %%)" $thermal $offset $worst]
foreach row $rows {
    set vctrl [pick::predict $row $thermal $offset]
    puts [format "  %5.0f C  VCTRL %.4f V  target %.4f V  error %+.2f %%" \
        [dict get $row temp] $vctrl [dict get $row vctrl25] [pick::error_pct $row $vctrl]]
}
dict for {name value} $lengths { puts "  $name = $value" }

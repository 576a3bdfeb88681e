#!/usr/bin/env tclsh
# Sensor transfer VPS against VTHRM at one process corner and temperature
# usage: tclsh scripts/sensor_corner.tcl CORNER TEMP

lassign $argv corner temp
if {$corner eq "" || $temp eq ""} {
    puts stderr "usage: sensor_corner.tcl CORNER TEMP"
    exit 2
}
source [file join [file dirname [info script]] pick.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root runs sensor]
pick::run_folder $folder scripts/sensor_corner.tcl

set handle [open [file join $root pick sensor.sp]]
set text [read $handle]
close $handle
set found {}
foreach entry [pick::corners [file join $root signoff rawtick.limits.toml]] {
    if {[lindex $entry 0] eq $corner} { set found $entry }
}
if {$found eq {}} {
    puts stderr "no corner $corner in signoff/rawtick.limits.toml"
    exit 2
}
set header [pick::header {*}[lrange $found 1 3]]
set text [string map [list @HEADER@ $header @ROOT@ $root @TEMP@ $temp @VREG@ $pick::vreg] $text]
set path [file join $folder sensor_${corner}_$temp.sp]
set handle [open $path w]
puts -nonewline $handle $text
close $handle

cd $folder
if {[catch {exec ngspice -b $path 2>@1} output]} {
    puts stderr "ngspice failed on $path"
    exit 1
}
if {![string match "*Compatibility modes selected: hs a*" $output]} {
    puts stderr "ngspice ran $path without HSPICE compatibility"
    exit 1
}
set vthrm {}
set vps {}
foreach line [split $output \n] {
    if {[lindex $line 0] ne "pick"} continue
    switch -- [lindex $line 1] {
        vthrm { set vthrm [lrange $line 3 end] }
        vps { set vps [lrange $line 3 end] }
    }
}
if {[llength $vthrm] == 0 || [llength $vthrm] != [llength $vps]} {
    puts stderr "no sensor transfer in the output of $path"
    exit 1
}

# VPS and its slope at each VTHRM
puts "# Generated file: written by scripts/sensor_corner.tcl $corner $temp (make sensor)"
puts "vthrm,vps,slope"
set previous {}
foreach x $vthrm y $vps {
    set slope {}
    if {$previous ne {}} {
        lassign $previous px py
        set slope [format %.3f [expr {($y - $py) / ($x - $px)}]]
    }
    puts [format "%.2f,%.4f,%s" $x $y $slope]
    set previous [list $x $y]
}

#!/usr/bin/env tclsh
# Runs the block simulations for resistor picking and writes runs/pick.csv

source [file join [file dirname [info script]] pick.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set library [pick::library]
set folder [file join $root runs pick]
pick::run_folder $folder scripts/pick_table.tcl

# expected VCTRL for 25 MHz, only to place the seven ring runs
proc guess {temp} { expr {0.168 + ($temp - 27) * 1.95e-3} }

proc deck {name temp} {
    global root library folder
    set handle [open [file join $root pick $name.sp]]
    set text [read $handle]
    close $handle
    set controls {}
    foreach step {-0.075 -0.05 -0.025 0 0.025 0.05 0.075} {
        lappend controls [format %.3f [expr {[guess $temp] + $step}]]
    }
    set text [string map [list @LIB@ $library @ROOT@ $root @TEMP@ $temp @VCTRL@ $controls] $text]
    set path [file join $folder ${name}_$temp.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# one ngspice a deck, all at once, in the folder that holds .spiceinit
cd $folder
set pending {}
foreach temp $pick::temperatures {
    foreach name {veb sensor ring} {
        set path [deck $name $temp]
        set log [file rootname $path].log
        lappend pending [list $path $log [open |[list ngspice -b $path 2>@1] r]]
    }
}
set failed 0
set data {}
set rings {}
foreach job $pending {
    lassign $job path log channel
    set output [read $channel]
    set handle [open $log w]
    puts -nonewline $handle $output
    close $handle
    if {[catch {close $channel} message]} {
        puts stderr "ngspice failed on $path: $message"
        set failed 1
    } elseif {![string match "*Compatibility modes selected: hs a*" $output]} {
        puts stderr "ngspice ran $path without HSPICE compatibility"
        set failed 1
    }
}
if {$failed} { exit 1 }

# collect
foreach job $pending {
    lassign $job path log
    set handle [open $log]
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] ne "pick"} continue
        set temp [lindex $line 2]
        switch -- [lindex $line 1] {
            veb { dict set data $temp veb [lindex $line 3] }
            vthrm { dict set data $temp vthrm [lrange $line 3 end] }
            vps { dict set data $temp vps [lrange $line 3 end] }
            ring { dict lappend rings $temp [lrange $line 3 4] }
            default { error "unknown line in $log: $line" }
        }
    }
    close $handle
}

set handle [open [file join $root runs pick.csv] w]
puts $handle "# Generated file: written by scripts/pick_table.tcl from the decks in pick/; make pick rewrites it"
set sweep {}
foreach temp $pick::temperatures {
    foreach key {veb vthrm vps} {
        if {![dict exists $data $temp $key]} { error "no $key result at $temp C" }
    }
    if {$sweep eq {}} {
        set sweep [dict get $data $temp vthrm]
        set columns {}
        foreach vthrm $sweep { lappend columns [format vps_%.2f $vthrm] }
        puts $handle [join [list temp veb vctrl25 sensitivity {*}$columns] ,]
    }
    set controls {}
    set frequencies {}
    if {![dict exists $rings $temp]} { error "no ring result at $temp C" }
    foreach point [dict get $rings $temp] {
        lappend controls [lindex $point 0]
        lappend frequencies [lindex $point 1]
    }
    lassign [pick::crossing $controls $frequencies $pick::target] vctrl sensitivity
    puts $handle [join [list $temp [dict get $data $temp veb] [format %.5f $vctrl] [format %.4f $sensitivity] {*}[dict get $data $temp vps]] ,]
}
close $handle
puts "wrote [file join $root runs pick.csv]"

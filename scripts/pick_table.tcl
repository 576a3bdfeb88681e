#!/usr/bin/env tclsh
# Runs the block simulations for resistor picking at every corner and writes runs/pick.csv
# usage: tclsh scripts/pick_table.tcl ?--vreg VOLTS? ?--output PATH?

source [file join [file dirname [info script]] pick.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set table [file join $root runs pick.csv]
foreach {option value} $argv {
    switch -- $option {
        --vreg { set pick::vreg $value }
        --output { set table [file normalize $value] }
        default { puts stderr "usage: pick_table.tcl ?--vreg VOLTS? ?--output PATH?"; exit 2 }
    }
}
if {![string is double -strict $pick::vreg]} { puts stderr "bad VREG $pick::vreg"; exit 2 }

set folder [file join $root runs pick]
file delete -force $folder
pick::run_folder $folder scripts/pick_table.tcl
set limit [expr {[info exists ::env(PICK_JOBS)] ? $::env(PICK_JOBS) : 3}]
set corners [pick::corners [file join $root signoff rawtick.limits.toml]]

# Expected VCTRL for 25 MHz, only to place the ring runs. The skewed corners move the
# starving PMOS most, and a raised rail lifts VCTRL with it.
proc guess {corner temp} {
    set shift [dict create tt 0.0 slow -0.03 fast 0.03 sf -0.06 fs 0.06]
    set offset [expr {[dict exists $shift $corner] ? [dict get $shift $corner] : 0.0}]
    expr {0.168 + ($temp - 27) * 1.95e-3 + $offset + ($pick::vreg - 1.5015)}
}

proc deck {name corner temp substitutions} {
    global root folder headers
    set handle [open [file join $root pick $name.sp]]
    set text [read $handle]
    close $handle
    set text [string map [list @HEADER@ [dict get $headers $corner] @ROOT@ $root @TEMP@ $temp \
        @VREG@ $pick::vreg @WIDTH@ $pick::resistor_width {*}$substitutions] $text]
    set path [file join $folder ${name}_${corner}_$temp.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc lines {outputs} {
    set result {}
    dict for {deck output} $outputs {
        foreach line [split $output \n] {
            if {[lindex $line 0] eq "pick"} { lappend result [linsert [lrange $line 1 end] 0 $deck] }
        }
    }
    return $result
}

# The freq bench itself at a corner and 27 C, the whole analog on the trim in place. A
# stale trim can leave the ring near 13 MHz, so the transient runs 1.4 us longer than
# the bench's for its 30 cycles to fit.
proc analog {corner vdd dvdd} {
    global root folder headers
    set handle [open [file join $root benches freq.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set body [string map [list \$ROOT $root] [join [lrange $lines 1 end] \n]]
    if {![regsub -line {^tran 0.15n 3.8u$} $body {tran 0.15n 5.2u} body]} {
        error "benches/freq.sp: no transient to lengthen"
    }
    set leaves [lmap leaf {rawtick_regulator rawtick_ctat rawtick_opamp rawtick_shifter rawtick_gate} {
        format ".include %s" [file join $root build xschem $leaf.spice]
    }]
    lappend leaves ".include [file join $root build extracted rawtick_core.spice]"
    set text [join [list [lindex $lines 0] [dict get $headers $corner] ".temp 27" ".param vdd=$vdd" \
        ".param dvdd=$dvdd" {*}$leaves [pick::kit_cells $body] $body] \n]
    set path [file join $folder analog_${corner}_27.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set points {}
set headers {}
set analogs {}
foreach corner $corners {
    lassign $corner name process res cap vdd dvdd
    dict set headers $name [pick::header $process $res $cap]
    lappend analogs [analog $name $vdd $dvdd]
    foreach temp [expr {$name eq "tt" ? $pick::temperatures : $pick::corner_temperatures}] {
        lappend points [list $name $temp]
    }
}
if {![dict exists $headers tt]} { error "no tt corner in the limits" }

# res_high_po ends at the chain's width against the kit's model as pick.tcl reads it
set decks [list [deck resistor tt 30 {@SHORT@ 20 @LONG@ 200}] {*}$analogs]

# block runs, nine ring transients a point
set ring_steps {-0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1}
set controls {}
foreach point $points {
    lassign $point corner temp
    set values [lmap step $ring_steps { format %.3f [expr {[guess $corner $temp] + $step}] }]
    dict set controls $point $values
    lappend decks [deck veb $corner $temp {}] [deck sensor $corner $temp {}] \
        [deck ring $corner $temp [list @VCTRL@ $values]]
}
set data {}
set rings {}
set checked 0
set outputs [pick::simulate $decks $limit]
set benches {}
foreach deck $analogs {
    set corner [lindex [split [file rootname [file tail $deck]] _] 1]
    set output [dict get $outputs $deck]
    if {![regexp -line {^freq_mhz = (\S+)} $output -> frequency] || ![regexp -line {^run_vctrl_v = (\S+)} $output -> vctrl]} {
        error "no frequency from the freq bench at $corner 27 C ([file rootname $deck].log)"
    }
    dict set benches $corner [list $vctrl [expr {$frequency * 1e6}]]
}
foreach line [lines $outputs] {
    lassign $line deck kind temp
    set corner [lindex [split [file rootname [file tail $deck]] _] 1]
    set key [list $corner $temp]
    switch -- $kind {
        resistor {
            lassign [lrange $line 3 4] short long
            set sheet [expr {($long - $short) / 180.0}]
            set ends [expr {$short / $sheet - 20.0}]
            if {abs($ends - $pick::end_length) > 0.01} {
                error [format "res_high_po ends: %.4f um from the run, %.4f um in pick.tcl" $ends $pick::end_length]
            }
            puts [format "res_high_po at W = %s um: ends %.4f um from the run, %.4f um from the model" \
                $pick::resistor_width $ends $pick::end_length]
            set checked 1
        }
        veb { dict set data $key veb [lindex $line 3] }
        vthrm { dict set data $key vthrm [lrange $line 3 end] }
        vps { dict set data $key vps [lrange $line 3 end] }
        ring { dict lappend rings $key [lrange $line 3 4] }
        default { error "unknown line from $deck: $line" }
    }
}
if {!$checked} { error "no result from the resistor run" }

# Points whose ring runs miss 25 MHz run again beyond the side they missed, at most twice
proc unbracketed {} {
    global points rings
    set result {}
    foreach point $points {
        set frequencies [lmap run [expr {[dict exists $rings $point] ? [dict get $rings $point] : {}}] { lindex $run 1 }]
        if {[llength $frequencies] < 2} { error "ring runs at [join $point { }] C gave [llength $frequencies] frequencies" }
        set fast [llength [lmap frequency $frequencies { expr {$frequency > $pick::target ? 1 : [continue]} }]]
        if {$fast == [llength $frequencies]} {
            lappend result [list $point 1]
        } elseif {$fast == 0} {
            lappend result [list $point -1]
        }
    }
    return $result
}
for {set retry 1} {$retry <= 2} {incr retry} {
    set missed [unbracketed]
    if {$missed eq {}} break
    set decks {}
    foreach miss $missed {
        lassign $miss point direction
        lassign $point corner temp
        set values [dict get $controls $point]
        set base [expr {$direction > 0 ? [lindex $values end] : [lindex $values 0]}]
        set values [lmap step {0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2} { format %.3f [expr {$base + $direction * $step}] }]
        dict set controls $point [lsort -real $values]
        puts "ring at $corner $temp C missed 25 MHz, runs again at [join $values { }] V"
        set path [deck ring $corner $temp [list @VCTRL@ $values]]
        set retried [file rootname $path]_$retry.sp
        file rename -force $path $retried
        lappend decks $retried
    }
    foreach line [lines [pick::simulate $decks $limit]] {
        lassign $line deck kind temp
        if {$kind ne "ring"} { error "unknown line from $deck: $line" }
        set corner [lindex [split [file rootname [file tail $deck]] _] 1]
        dict lappend rings [list $corner $temp] [lrange $line 3 4]
    }
}

# Bench term of a corner: the freq bench against a ring run at the bench's own VCTRL
# and 27 C, in %
set decks {}
dict for {corner bench} $benches {
    set path [deck ring $corner 27 [list @VCTRL@ [format %.6f [lindex $bench 0]]]]
    set renamed [file rootname $path]_bench.sp
    file rename -force $path $renamed
    lappend decks $renamed
}
set gaps {}
foreach line [lines [pick::simulate $decks $limit]] {
    lassign $line deck kind temp control ring
    set corner [lindex [split [file rootname [file tail $deck]] _] 1]
    if {$kind ne "ring"} { error "unknown line from $deck: $line" }
    lassign [dict get $benches $corner] vctrl frequency
    dict set gaps $corner [expr {100.0 * log($frequency / $ring)}]
    puts [format "freq bench at %s 27 C: %.4f MHz at VCTRL %.4f V, ring run %.4f MHz, bench term %+.3f %%" \
        $corner [expr {$frequency / 1e6}] $vctrl [expr {$ring / 1e6}] [dict get $gaps $corner]]
}
foreach corner [dict keys $benches] {
    if {![dict exists $gaps $corner]} { error "no ring run at the freq bench's VCTRL at $corner 27 C" }
}

set handle [open $table w]
puts $handle "# Generated file: written by scripts/pick_table.tcl from the decks in pick/; make pick rewrites it"
puts $handle "# vreg $pick::vreg"
set sweep {}
foreach point $points {
    lassign $point corner temp
    foreach key {veb vthrm vps} {
        if {![dict exists $data $point $key]} { error "no $key result at $corner $temp C" }
    }
    if {$sweep eq {}} {
        set sweep [dict get $data $point vthrm]
        set columns [lmap vthrm $sweep { format vps_%.2f $vthrm }]
        puts $handle [join [list corner temp veb vctrl25 sensitivity bench {*}$columns] ,]
    } elseif {[dict get $data $point vthrm] ne $sweep} {
        error "sensor sweep at $corner $temp C differs"
    }
    set frequencies {}
    set values {}
    foreach run [dict get $rings $point] {
        lassign $run control frequency
        lappend values $control
        lappend frequencies $frequency
    }
    lassign [pick::crossing $values $frequencies $pick::target] vctrl sensitivity
    puts $handle [join [list $corner $temp [dict get $data $point veb] [format %.5f $vctrl] \
        [format %.4f $sensitivity] [format %.3f [dict get $gaps $corner]] {*}[dict get $data $point vps]] ,]
}
close $handle
puts "wrote $table"

# the freq bench's VCTRL and the trim it ran, for the chain term
set bench_table [file join $root runs pick_bench.csv]
set handle [open $bench_table w]
puts $handle "# Generated file: written by scripts/pick_table.tcl from the freq bench runs; make pick rewrites it"
foreach {name value} [pick::read_trim [file join $root spice rawtick_trim.spice]] {
    puts $handle "# trim $name $value"
}
puts $handle "corner,vctrl"
dict for {corner bench} $benches {
    puts $handle "$corner,[format %.6f [lindex $bench 0]]"
}
close $handle
puts "wrote $bench_table"

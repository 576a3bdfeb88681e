#!/usr/bin/env tclsh
# Rawtick model bench, run by the sign-off once for each corner: block simulations give
# the real-number model's parameters, the model runs in Icarus, and the transistors run
# the freq bench, a wake and a power-down at the same corner for comparison.

set root [pwd]
source [file join $root scripts pick.tcl]
source [file join $root benches model fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $::env(SIGNOFF_DIR)
set jobs [expr {[info exists ::env(MODEL_JOBS)] ? $::env(MODEL_JOBS) : 2}]
pick::run_folder $folder benches/model/model.tcl

# Kit standard cells that a deck or the files it includes from the project instantiate
proc kit_cells {text} {
    global root
    set all $text
    foreach {line path} [regexp -all -inline -line {^\.include\s+(\S+)} $text] {
        if {[string match $root/* $path] && [file readable $path]} {
            set handle [open $path]
            append all \n [read $handle]
            close $handle
        }
    }
    pick::kit_cells $all
}

# Project files that name $ROOT, which the sign-off resolves only in its own decks, go
# into the deck inline
proc inline_root {text} {
    global root
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path] && [string match $root/* $path]} {
            set handle [open $path]
            set included [read $handle]
            close $handle
            if {[string match {*$ROOT*} $included]} {
                set line [string map [list \$ROOT $root] $included]
            }
        }
        lappend lines $line
    }
    join $lines \n
}

# A deck from a template, with the corner's models and cells and the values given
proc deck {template name values} {
    global root folder
    set handle [open $template]
    set text [read $handle]
    close $handle
    set text [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
        @ROOT@ $root \$ROOT $root {*}$values] $text]
    if {[regexp {@[A-Z]+@} $text placeholder]} { error "model: $template leaves $placeholder unset" }
    set text [inline_root $text]
    set lines [split $text \n]
    set text [join [linsert $lines 1 [kit_cells $text]] \n]
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The freq bench itself, given the corner's models and cells ahead of its own lines
proc freq_deck {} {
    global root folder
    set handle [open [file join $root benches freq.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set text [join [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" {*}[lrange $lines 1 end]] \n]
    set text [string map [list \$ROOT $root] $text]
    set lines [split $text \n]
    set text [join [linsert $lines 1 [kit_cells $text]] \n]
    set path [file join $folder freq.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Chain at its operating point
set outputs [pick::simulate [list [deck benches/model/chain.sp chain {}]] 1]
set chain [model::figures [lindex $outputs 1] chain {vreg vthrm vr vps vctrl run}]
if {[dict get $chain run] < 0.5 * [dict get $chain vreg]} { error "model: the start timer has not released at DC" }

# Blocks and transistors at the chain's operating point
set values [list @VREG@ [dict get $chain vreg] @VTHRM@ [dict get $chain vthrm] \
    @VR@ [dict get $chain vr] @VCTRL@ [dict get $chain vctrl]]
set decks [list \
    [deck benches/model/wake_macro.sp wake_macro $values] \
    [freq_deck] \
    [deck benches/model/wake.sp wake $values] \
    [deck benches/model/control.sp control $values] \
    [deck benches/model/off_blocks.sp off_blocks $values] \
    [deck benches/model/off_macro.sp off_macro $values]]
set outputs [pick::simulate $decks $jobs]
set output [dict create]
foreach {path text} $outputs { dict set output [file rootname [file tail $path]] $text }

set control [model::figures [dict get $output control] control {frequency clk_delay vctrl}]
set wake [model::figures [dict get $output wake] wake {vreg_rise timer vctrl_settle fall_1 rise_1 rise_2 rise_3 rise_4 current}]
set off [model::figures [dict get $output off_blocks] off {analog logic}]
set macro_off [model::figures [dict get $output off_macro] macro {off}]
set macro_wake [model::figures [dict get $output wake_macro] macro {wake}]
set transistor_frequency [model::freq_figure [dict get $output freq]]

set rises {}
for {set edge 1} {[dict exists $wake rise_$edge]} {incr edge} { lappend rises [dict get $wake rise_$edge] }
set frequency [dict get $control frequency]
set start_index [model::ring_start $rises $frequency]
lassign [model::settle_fit [lrange $rises $start_index end]] settle start_ratio
set first_fall [expr {$start_index > 0 ? [dict get $wake fall_1] : [lindex $rises 0]}]

set parameters [dict create \
    VREG_V [dict get $chain vreg] \
    VCTRL_V [dict get $control vctrl] \
    VREG_RISE_NS [expr {[dict get $wake vreg_rise] * 1e9}] \
    TIMER_NS [expr {[dict get $wake timer] * 1e9}] \
    VCTRL_SETTLE_NS [expr {[dict get $wake vctrl_settle] * 1e9}] \
    FIRST_RISE_NS [expr {[lindex $rises 0] * 1e9}] \
    FIRST_FALL_NS [expr {$first_fall * 1e9}] \
    RING_START_NS [expr {[lindex $rises $start_index] * 1e9}] \
    START_MHZ [expr {$frequency * $start_ratio * 1e-6}] \
    FREQUENCY_SETTLE_NS [expr {$settle * 1e9}] \
    FREQUENCY_MHZ [expr {$frequency * 1e-6}] \
    CLK_DELAY_NS [expr {[dict get $control clk_delay] * 1e9}] \
    ACTIVE_CURRENT_UA [expr {[dict get $wake current] * 1e6}] \
    OFF_CURRENT_UA [expr {([dict get $off analog] + [dict get $off logic]) * 1e6}]]
set handle [open [file join $folder model_parameters.txt] w]
dict for {name value} $parameters { puts $handle "$name $value" }
close $handle

# The model in Icarus
set defines {}
dict for {name value} $parameters { lappend defines -Pmodel_bench.$name=$value }
set compiled [file join $folder model.vvp]
exec iverilog -g2012 -o $compiled {*}$defines -s model_bench \
    rtl/rawtick_sequencer.sv rtl/rawtick_model.sv benches/model/model_tb.sv 2>@1
set model_output [exec vvp -n $compiled 2>@1]
set handle [open [file join $folder model.log] w]
puts $handle $model_output
close $handle
set model [dict create]
foreach line [split $model_output \n] {
    if {[regexp {^(model_\w+) = (\S+)$} $line -> name value]} { dict set model $name $value }
}
foreach name {model_frequency_mhz model_wake_us model_off_current_ua} {
    if {![dict exists $model $name] || ![string is double -strict [dict get $model $name]]} {
        error "model: Icarus printed no $name"
    }
}

# Figures: the model against the transistors at this corner
set model_frequency [dict get $model model_frequency_mhz]
set error_pct [expr {abs($model_frequency - $transistor_frequency) / $transistor_frequency * 100.0}]
puts [format "frequency_error_pct = %.4f" $error_pct]
puts [format "model_frequency_mhz = %.4f" $model_frequency]
puts [format "transistor_frequency_mhz = %.4f" $transistor_frequency]
puts [format "model_wake_us = %.4f" [dict get $model model_wake_us]]
puts [format "transistor_wake_us = %.4f" [expr {[dict get $macro_wake wake] * 1e6}]]
puts [format "model_off_current_ua = %.6f" [dict get $model model_off_current_ua]]
puts [format "transistor_off_current_ua = %.6f" [expr {[dict get $macro_off off] * 1e6}]]

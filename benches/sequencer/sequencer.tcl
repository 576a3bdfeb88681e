# Sequencer bench: the self-checking testbench around the model, then the reset test in Icarus

package require Tcl 8.6

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build sequencer_bench]
}
file mkdir $work

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

# Compile and run one testbench, returning what it printed
proc simulate {name sources} {
    global work
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources >& [file join $work $name.compile.log]}]} {
        fail "$name does not compile, see [file join $work $name.compile.log]"
    }
    if {[catch {exec vvp -n $image >& $log}]} {
        fail "$name did not finish, see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# Each figure must appear exactly once
proc figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $values] != 2} {
        fail "expected one line '$name = N', found [expr {[llength $values] / 2}]"
    }
    return [lindex $values 1]
}

set rtl [file join $root rtl]
set model_text [simulate sequencer_tb [list \
    [file join $bench_dir sequencer_tb.sv] \
    [file join $rtl rawtick_model.sv] \
    [file join $rtl rawtick_sequencer.sv]]]
set reset_text [simulate sequencer_reset [list \
    [file join $bench_dir sequencer_reset.sv] \
    [file join $rtl rawtick_sequencer.sv]]]

set failures [figure $model_text failures]
set checks [figure $model_text checks]
set unknown_outputs [figure $reset_text unknown_outputs]

foreach line [split $model_text\n$reset_text \n] {
    if {[string match "FAIL *" $line] || [string match "unknown: *" $line]} {
        puts $line
    }
}
puts "failures = $failures"
puts "checks = $checks"
puts "unknown_outputs = $unknown_outputs"

# Tests of the model bench's measurements on synthetic run outputs

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches model fit.tcl]

# Rising edges of a clock whose frequency follows F + (START - F) exp(-t / SETTLE) from
# its first edge at zero, by integrating its phase in 0.1 ns steps
proc settling_rises {final start settle count} {
    set rises {0.0}
    set phase 0.0
    set time 0.0
    set step 1e-10
    while {[llength $rises] < $count} {
        set frequency [expr {$final + ($start - $final) * exp(-$time / $settle)}]
        set phase [expr {$phase + $frequency * $step}]
        set time [expr {$time + $step}]
        if {$phase >= 1.0} {
            set phase [expr {$phase - 1.0}]
            lappend rises [expr {$time - $phase / $frequency}]
        }
    }
    return $rises
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test figures-known {the named figures of one word, other lines left alone} -body {
    set output "Circuit: * deck\nchain vreg 1.50138\n  chain vps 1.34862\nvreg = 1.5 \{\nring vreg 9\nchain run 1.50138"
    set found [model::figures $output chain {vreg vps run}]
    list [dict get $found vreg] [dict get $found vps] [dict get $found run]
} -result {1.50138 1.34862 1.50138}

test figures-missing {a figure that was not printed fails} -body {
    model::figures "chain vreg 1.5" chain {vreg vps}
} -returnCodes error -match glob -result {*no 'chain vps'*}

test figures-garbled {a figure that is not a number fails} -body {
    model::figures "chain vreg 1.5\nchain vps abc" chain {vreg vps}
} -returnCodes error -match glob -result {*not a number*}

test figures-nan {a figure that is nan fails} -body {
    model::figures "chain vreg nan" chain {vreg}
} -returnCodes error -match glob -result {*not a number*}

test freq-known {the freq bench's figure} -body {
    model::freq_figure "first = 2e-06\nfreq_mhz = 25.4827\nrun_vreg_v = 1.5"
} -result 25.4827

test freq-missing {a freq run that printed no figure fails} -body {
    model::freq_figure "first = 2e-06\nlast = -1"
} -returnCodes error -match glob -result {*no freq_mhz*}

test start-lone-pulse {a lone pulse at release is passed over} -body {
    set rises {2e-9 1.0e-6 1.04e-6 1.08e-6 1.12e-6}
    model::ring_start $rises 25e6
} -result 1

test start-at-once {a ring that runs from release starts at its first rise} -body {
    model::ring_start {1e-9 41e-9 81e-9 121e-9} 25e6
} -result 0

test start-never {a ring that never runs at half its frequency fails} -body {
    model::ring_start {0 200e-9 400e-9 600e-9} 25e6
} -returnCodes error -match glob -result {*never ran*}

test settle-overshoot {an overshoot from 35 MHz settles to 25 MHz in 400 ns} -body {
    lassign [model::settle_fit [settling_rises 25e6 35e6 400e-9 60]] settle ratio
    list [near $settle 400e-9 0.05] [near $ratio 1.4 0.03]
} -result {1 1}

test settle-rise {a rise from 18 MHz to 25 MHz in 150 ns} -body {
    lassign [model::settle_fit [settling_rises 25e6 18e6 150e-9 60]] settle ratio
    list [near $settle 150e-9 0.05] [near $ratio 0.72 0.03]
} -result {1 1}

test settle-slow-first-cycles {slow cycles ahead of an overshoot are left out of the fit} -body {
    set rises [settling_rises 25e6 35e6 400e-9 60]
    set shifted [lmap rise $rises { expr {$rise + 120e-9} }]
    lassign [model::settle_fit [list 0.0 55e-9 100e-9 {*}[lrange $shifted 1 end]]] settle ratio
    near $settle 400e-9 0.15
} -result 1

test settle-short {too few cycles to fit fails} -body {
    model::settle_fit [settling_rises 25e6 35e6 400e-9 8]
} -returnCodes error -match glob -result {*only*cycles*}

cleanupTests

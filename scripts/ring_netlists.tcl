# Candidate rings and sensors for make rings, typed out as regular netlists

namespace eval rings {
    variable kit_models {p sky130_fd_pr__pfet_01v8 n sky130_fd_pr__nfet_01v8}

    # estimated wiring on each ring node, from the drawn core's extraction (2.6 to 7.0 fF)
    variable wire_load 4f
}

# One device with the junction areas that xschem's kit symbols give
proc rings::mos {name drain gate source body type width length {fingers 1}} {
    variable kit_models
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    format "X%s %s %s %s %s %s L=%g W=%g nf=%d ad=%.4g as=%.4g pd=%.4g ps=%.4g nrd=%.4g nrs=%.4g sa=0 sb=0 sd=0 mult=1" \
        $name $drain $gate $source $body [dict get $kit_models $type] $length $width $fingers \
        [expr {$drains * $finger * 0.29}] [expr {$sources * $finger * 0.29}] \
        [expr {2 * $drains * ($finger + 0.29)}] [expr {2 * $sources * ($finger + 0.29)}] \
        [expr {0.29 / $width}] [expr {0.29 / $width}]
}

# Input and output of stage k of five, stage 6 being the output stage on n5
proc rings::stage_nodes {k} {
    list [expr {$k == 1 ? "n5" : "n[expr {$k - 1}]"}] [expr {$k == 6 ? "RING" : "n$k"}]
}

proc rings::wires {} {
    variable wire_load
    lmap k {1 2 3 4 5} { format "Cwire%d n%d VSS %s" $k $k $wire_load }
}

proc rings::kick {} {
    mos MKP n1 RUN VREG VREG p 0.42 0.15
}

# Today's ring: the built core without its sensor, with the wiring estimate added
proc rings::std15 {core} {
    set lines {}
    foreach line [logical_lines $core] {
        if {[regexp -nocase {^\.subckt } $line]} {
            lappend lines ".subckt ring VREG VCTRL VSS RING RUN" "* the sensor left out: its VTHRM, VPS and vx are not ports here"
            continue
        }
        if {[regexp -nocase {^XM[123] } $line]} continue
        if {[regexp -nocase {^\.ends} $line]} { lappend lines {*}[wires] }
        lappend lines $line
    }
    return $lines
}

# Falling edge starved through the NMOS copy of the PMOS-set current, 50 MHz for a divide-by-two
proc rings::fall50 {} {
    set lines {".subckt ring VREG VCTRL VSS RING RUN"}

    # MBP twice the first width, so sf at -40 C still needs about 0.2 V of VCTRL; the diode
    # is one finger of a starving device, 4:1
    lappend lines "* bias leg" [mos MBP VBN VCTRL VREG VREG p 60 14 16] [mos MBN VBN VBN VSS VSS n 6 2 1]

    # The starving NMOS is short and near its 40 um^2 floor. A larger gate's idle channel
    # loads ns, and it dumps so much of the output's charge at turn-on that the edge is
    # no longer starved.
    for {set k 1} {$k <= 6} {incr k} {
        lassign [stage_nodes $k] in out
        lappend lines "* stage $k" [mos MIP$k $out $in VREG VREG p 4 1] [mos MIN$k $out $in ns$k VSS n 2 0.35] \
            [mos MSN$k ns$k VBN VSS VSS n 24 2 4]
    }
    lappend lines [kick] {*}[wires] ".ends"
}

# Rising edge starved by a pfet in every stage, fast falling edge, 50 MHz for a divide-by-two
proc rings::rise50 {} {
    set lines {".subckt ring VREG VCTRL VSS RING RUN"}

    # MSP: L 14 for the long-device threshold that the sensor copies, 140 um^2 for mismatch.
    # Its drain holds more charge than the ring node, so each edge opens with a charge dump
    # and the average current of the starving device sets the period.
    for {set k 1} {$k <= 6} {incr k} {
        lassign [stage_nodes $k] in out
        lappend lines "* stage $k" [mos MSP$k sp$k VCTRL VREG VREG p 10 14 2] [mos MIP$k $out $in sp$k VREG p 0.84 0.15] \
            [mos MIN$k $out $in VSS VSS n 0.42 1]
    }
    lappend lines [kick] {*}[wires] ".ends"
}

# Both trip points at PMOS thresholds: a PMOS switch against a constant sink copied from the
# PMOS-set current, so the NMOS never switches; 50 MHz for a divide-by-two
proc rings::ratio50 {} {
    set lines {".subckt ring VREG VCTRL VSS RING RUN"}
    lappend lines "* bias leg, 1:1 into the sinks" [mos MBP VBN VCTRL VREG VREG p 30 14 8] [mos MBN VBN VBN VSS VSS n 4 10 2]

    # The switch wins over a 2 uA sink and trips near VREG - |Vtp|, and stays small because
    # its gate loads the starved node before it. Each sink is 40 um^2, two fingers on one drain.
    for {set k 1} {$k <= 6} {incr k} {
        set in [lindex [stage_nodes $k] 0]
        lappend lines "* stage $k" [mos MIP$k n$k $in VREG VREG p 0.84 0.15] [mos MSN$k n$k VBN VSS VSS n 4 10 2]
    }

    # a sink alone leaves RING about 0.2 V up at ff and 125 C
    lappend lines "* output inverter" [mos MOP RING n6 VREG VREG p 0.84 0.15] [mos MON RING n6 VSS VSS n 0.42 0.15]
    lappend lines [kick] {*}[wires] ".ends"
}

# Sensors: M1 from VTHRM to VPS in its own well, M2 and M3 under VPS in the VPS well
proc rings::sensor {name} {
    set lines [list ".subckt sensor VTHRM VPS VSS"]
    switch -- $name {
        s10 {
            lappend lines [mos M1 VPS VPS VTHRM VTHRM p 45 10 12] [mos M2 vx VSS VPS VPS p 0.42 19.9] \
                [mos M3 VSS VSS vx VPS p 0.42 4]
        }
        s1 {
            lappend lines [mos M1 VPS VPS VTHRM VTHRM p 400 1 100] [mos M2 vx VSS VPS VPS p 0.42 19.9] \
                [mos M3 VSS VSS vx VPS p 0.42 4]
        }
        s05w - s1w - s2w {
            # M1 at 400 um^2 in 4 um fingers whatever its length
            set length [dict get {s05w 0.5 s1w 1 s2w 2} $name]
            set width [expr {400 / $length}]
            lappend lines [mos M1 VPS VPS VTHRM VTHRM p $width $length [expr {int($width / 4)}]]

            # wide fingers in series, so that width shifts at ss and ff do not reach them
            set top VPS
            foreach k {1 2 3 4 5} {
                set bottom [expr {$k == 5 ? "vx" : "m2_$k"}]
                lappend lines [mos M2_$k $bottom VSS $top VPS p 2 18.95]
                set top $bottom
            }
            lappend lines [mos M3_1 m3_1 VSS vx VPS p 2 9.5] [mos M3_2 VSS VSS m3_1 VPS p 2 9.5]
        }
        default { error "sensor: no sensor $name" }
    }
    lappend lines ".ends"
}

# Worst setup and hold slack of the routed sequencer at one corner, with a 5 % derate
# Run by scripts/flow.sh through openroad, one process for each corner.

foreach library $env(CORNER_LIB) {
    read_liberty $library
}
read_db $env(RESULTS)/6_final.odb
read_sdc $env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# No constrained path leaves the slack at its infinite default
foreach {check delay} {setup max hold min} {
    set slack [worst_slack -$delay]
    if {abs($slack) > 1e6} {
        puts stderr "no constrained $check path at $env(CORNER_LIB)"
        exit 1
    }
    puts [format "%s = %.4f" $check $slack]
}
report_checks -path_delay min_max -format full_clock_expanded -digits 3

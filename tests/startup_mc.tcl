#!/usr/bin/env tclsh
# startup on mismatch samples: the sample header and the counts and ranges of the summary

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bg_ua startup_mc.tcl]

source [file join $root tests harness.tcl]

# the figures of one sample
proc sample {first second slow {release {-1 -2}} {vref 0.68} {offset 0.05}} {
    dict create settle_us [list $first $second] release_error_pct $release slow_settle_us $slow \
        live_vref_v $vref va_vb_mv $offset startup_idle_na 0.002 c1_start_v 0.27 c1_first_v 0
}

# the summary's row that begins with label, as its cells
proc row {lines label} {
    foreach line $lines {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $label} {
            return [lrange $cells 1 end]
        }
    }
    error "no row $label in:\n[join $lines \n]"
}

test header_of_sample {
    set lines [split [kit_header tt -40 1.8 7] \n]
    expect {".param MC_MM_SWITCH=1" in $lines} "mismatch switch not on"
    expect {".option seed=7" in $lines} "seed not 7"
    expect {".temp -40" in $lines} "temperature not -40"
}

test header_of_nominal_has_no_mismatch {
    set lines [split [kit_header tt -40 1.8] \n]
    expect {".param MC_MM_SWITCH=0" in $lines} "mismatch switch on"
}

test summary_counts_and_ranges {
    set lines [summary [dict create 1 [sample 50 60 0 {-1 -2} 0.68 0.05] 2 [sample 80 70 12 {+3 -5} 0.69 -0.10]]]
    expect {[row $lines "first ramp"] eq {{2 of 2} {2 of 2} {50.0 to 80.0}}} "first ramp: [row $lines {first ramp}]"
    expect {[row $lines "second ramp"] eq {{2 of 2} {2 of 2} {60.0 to 70.0}}} "second ramp: [row $lines {second ramp}]"
    expect {[row $lines "1 ms ramp"] eq {{2 of 2} {2 of 2} {0.0 to 12.0}}} "slow ramp: [row $lines {1 ms ramp}]"
    expect {[row $lines "release error, first ramp (%)"] eq {-1.00 +3.00}} "release: [row $lines {release error, first ramp (%)}]"
    expect {[row $lines "release error, second ramp (%)"] eq {-5.00 -2.00}} "release: [row $lines {release error, second ramp (%)}]"
    expect {[row $lines "live VREF (V)"] eq {0.6800 0.6900}} "vref: [row $lines {live VREF (V)}]"
    expect {[row $lines "VA - VB at the live op (mV)"] eq {-0.100 +0.050}} "offset: [row $lines {VA - VB at the live op (mV)}]"
}

# the same two samples in the other order
test summary_in_either_order {
    set one [sample 50 60 0 {-1 -2} 0.68 0.05]
    set two [sample 80 70 12 {+3 -5} 0.69 -0.10]
    set forward [summary [dict create 1 $one 2 $two]]
    set backward [summary [dict create 1 $two 2 $one]]
    expect {$forward eq $backward} "order changed the summary:\n[join $forward \n]\n[join $backward \n]"
}

test summary_start_just_past {
    set lines [summary [dict create 1 [sample 290 290.01 299.9999] 2 [sample 300 290 290]]]
    expect {[lindex [row $lines "first ramp"] 0] eq "1 of 2"} "first ramp: [row $lines {first ramp}]"
    expect {[lindex [row $lines "second ramp"] 0] eq "1 of 2"} "second ramp: [row $lines {second ramp}]"
    expect {[lindex [row $lines "1 ms ramp"] 0] eq "1 of 2"} "slow ramp: [row $lines {1 ms ramp}]"
}

test summary_limit_just_past {
    set lines [summary [dict create 1 [sample 100 100.01 100] 2 [sample 100.01 100 100.01]]]
    expect {[lindex [row $lines "first ramp"] 1] eq "1 of 2"} "first ramp: [row $lines {first ramp}]"
    expect {[lindex [row $lines "second ramp"] 1] eq "1 of 2"} "second ramp: [row $lines {second ramp}]"
    expect {[lindex [row $lines "1 ms ramp"] 1] eq "1 of 2"} "slow ramp: [row $lines {1 ms ramp}]"
    expect {[misses [dict create 1 [sample 100 100.01 300] 2 [sample 100.01 100 0]]] == 2} "misses not 2"
}

test summary_of_nothing_fails {
    refused {summary {}} "no sample"
}

test summary_with_missing_figure_fails {
    set broken [dict remove [sample 50 60 0] slow_settle_us]
    refused [list summary [dict create 1 [sample 50 60 0] 2 $broken]] "slow_settle_us"
}

test no_samples_fails {
    refused {main 0 tt -40 1 [file join $root build startup_mc_test]} "-samples takes a count of 1 or more, not 0"
}

test garbled_count_fails {
    refused {main four tt -40 1 [file join $root build startup_mc_test]} "not four"
}

finish

#!/usr/bin/env tclsh
# static guard: the reading of the static bench's log

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bg_ua static_guard.tcl]
set cases [file join $root tests cases static_guard]

source [file join $root tests harness.tcl]

proc verdict_of {name} {
    global cases
    return [static_verdict [static_outcomes [read_log [file join $cases $name.txt]]]]
}

test live {
    set verdict [verdict_of live]
    expect {[lindex $verdict 0] == 1} "not passed: $verdict"
    expect {[string match "*TC 29.1 ppm/C" [lindex $verdict 1]]} "wrong words: $verdict"
}

test live_figures_by_temperature {
    set outcomes [static_outcomes [read_log [file join $cases live.txt]]]
    expect {[dict get $outcomes temperatures 125 vref_v] == 0.7189} "125 C has the wrong VREF"
    expect {[dict get $outcomes temperatures -40 vref_v] == 0.7209} "-40 C has the wrong VREF"
}

test dead_everywhere {
    set verdict [verdict_of dead]
    expect {[lindex $verdict 0] == 0} "passed"
    expect {[string match "*refused at every temperature*" [lindex $verdict 1]]} "wrong words: $verdict"
}

test dead_hot_only {
    set verdict [verdict_of hot_refused]
    expect {[lindex $verdict 0] == 0} "passed"
    expect {[lindex $verdict 1] eq "static: refused at 125 C, and no TC"} "wrong words: $verdict"
}

test dead_cold_only {
    set verdict [verdict_of cold_refused]
    expect {[lindex $verdict 0] == 0} "passed"
    expect {[lindex $verdict 1] eq "static: refused at -40 C, and no TC"} "wrong words: $verdict"
}

test no_tc {
    set verdict [verdict_of no_tc]
    expect {[lindex $verdict 0] == 0} "passed without a TC"
}

test garbled_figure_fails {
    refused {verdict_of garbled} "not a number"
}

test broken_off_temperature_fails {
    refused {verdict_of broken_off} "break off"
}

test two_temperatures_fail {
    refused {verdict_of two_temperatures} "2 of 3 temperatures"
}

test title_only_fails {
    refused {verdict_of empty_but_title} "0 of 3 temperatures"
}

test empty_log_fails {
    refused {verdict_of empty} "is empty"
}

test missing_log_fails {
    refused {verdict_of no_such_log} "there is no"
}

finish

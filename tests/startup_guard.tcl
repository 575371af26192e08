#!/usr/bin/env tclsh
# startup guard: the cold deck, the startup limit and the reading of the log

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bg_ua startup_guard.tcl]
set cases [file join $root tests cases startup_guard]

source [file join $root tests harness.tcl]

proc verdict_of {name {limit 100}} {
    global cases
    set outcome [startup_outcome [read_log [file join $cases $name.txt]] -40]
    return [startup_verdict $outcome $limit ss -40]
}

# verdicts

test settled {
    set verdict [verdict_of settled]
    expect {[lindex $verdict 0] == 1} "not passed: $verdict"
    expect {[lindex $verdict 1] eq "startup: settled within 100 us at ss and -40 C, worst ramp 66.0217 us"} "wrong words: $verdict"
}

test unsettled {
    set verdict [verdict_of unsettled]
    expect {[lindex $verdict 0] == 0} "passed"
    expect {[lindex $verdict 1] eq "startup: not settled within 100 us at ss and -40 C, worst ramp 300 us"} "wrong words: $verdict"
}

test first_ramp_just_over {
    set verdict [verdict_of first_over]
    expect {[lindex $verdict 0] == 0} "passed"
    expect {[string match "*worst ramp 100.1 us" [lindex $verdict 1]]} "wrong worst: $verdict"
}

test second_ramp_just_over {
    set verdict [verdict_of second_over]
    expect {[lindex $verdict 0] == 0} "passed"
    expect {[string match "*worst ramp 100.1 us" [lindex $verdict 1]]} "wrong worst: $verdict"
}

test at_limit_passes {
    set verdict [verdict_of at_limit]
    expect {[lindex $verdict 0] == 1} "not passed: $verdict"
    expect {[string match "*worst ramp 100 us" [lindex $verdict 1]]} "wrong worst: $verdict"
}

test slow_ramp_not_judged {
    set verdict [verdict_of slow_over]
    expect {[lindex $verdict 0] == 1} "not passed: $verdict"
}

test tighter_limit {
    set verdict [verdict_of settled 66]
    expect {[lindex $verdict 0] == 0} "passed"
    expect {[string match "*not settled within 66 us*" [lindex $verdict 1]]} "wrong words: $verdict"
}

test refused {
    set verdict [verdict_of refused]
    expect {[lindex $verdict 0] == 0} "passed"
    expect {[lindex $verdict 1] eq "startup: no live state at ss and -40 C, so no settling time"} "wrong words: $verdict"
}

# logs that can't be read

test garbled_figure_fails {
    refused {verdict_of garbled} "not a number"
}

test figures_beside_refusal_fail {
    refused {verdict_of refused_with_figures} "beside a refusal"
}

test one_ramp_fails {
    refused {verdict_of one_ramp} "1 settle_us"
}

test missing_slow_ramp_fails {
    refused {verdict_of no_slow_ramp} "0 slow_settle_us"
}

test other_temperature_fails {
    refused {verdict_of other_temperature} "a line of 27 C"
}

test three_temperatures_fail {
    refused {verdict_of three_temperatures} "6 settle_us"
}

test empty_log_fails {
    refused {verdict_of empty} "is empty"
}

test missing_log_fails {
    refused {verdict_of no_such_log} "there is no"
}

# the limit

test limit_of_the_specification {
    set limit [startup_limit [file join $root signoff bg_ua.limits.toml]]
    expect {$limit == 100} "read $limit"
}

test limit_not_the_slow_row {
    set limit [startup_limit [file join $cases limits_80.toml]]
    expect {$limit == 80} "read $limit"
}

test limit_without_row_fails {
    refused {startup_limit [file join $cases limits_no_startup.toml]} "0 startup rows"
}

test limit_without_max_fails {
    refused {startup_limit [file join $cases limits_no_max.toml]} "has no max"
}

test garbled_limit_fails {
    refused {startup_limit [file join $cases limits_garbled_max.toml]} "not a number"
}

test missing_limits_fail {
    refused {startup_limit [file join $cases no_such_limits.toml]} "there is no"
}

# the cold deck

test cold_deck_of_the_bench {
    set channel [open [file join $root benches bg_ua startup.sp]]
    set text [read $channel]
    close $channel
    set changed {}
    foreach old [split $text \n] new [split [cold_deck $text -40] \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    expect {$changed eq [list "foreach t -40"]} "changed lines: $changed"
}

test cold_deck_keeps_indent {
    expect {[cold_deck "x\n  foreach t 27 -40\ny" -40] eq "x\n  foreach t -40\ny"} "indent lost"
}

test deck_without_loop_fails {
    refused {cold_deck "op\nprint v(vref)\n" -40} "0 temperature loops"
}

test deck_with_two_loops_fails {
    refused {cold_deck "foreach t 27 -40\nend\nforeach t -40\nend\n" -40} "2 temperature loops"
}

test loop_without_cold_fails {
    refused {cold_deck "foreach t 27 125\nend\n" -40} "without -40 C"
}

finish

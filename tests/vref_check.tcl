#!/usr/bin/env tclsh
# vref check: bench logs against the hand formula

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bg_ua vref_check.tcl]
set cases [file join $root tests cases vref_check]
# report.json of `signoff run signoff/bg_ua.toml` (signoff 1.6c), copied unchanged
set signoff_report [file join $root tests fixtures vref_check report.json]
set scratch [file join $root build vref_check_tests]
set sizing [file join $cases sizing.txt]

source [file join $root tests harness.tcl]

# A run folder under build/vref_check_tests, each run a {BENCH POINT CASE}.
# Without REPORT, its report.json lists the static corners laid out and
# samples 1 to the highest one laid out.
proc layout {name runs {report ""}} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set corners {}
    set samples 0
    foreach run $runs {
        lassign $run bench point case
        set place [file join $folder spec $bench $point]
        file mkdir $place
        file copy [file join $cases $case.txt] [file join $place run.log]
        if {$bench eq "static"} {
            lappend corners $point
        } elseif {$bench eq "mismatch" && [regexp {_(\d+)$} $point -> sample] && $sample > $samples} {
            set samples $sample
        }
    }

    if {$report ne ""} {
        file copy $report [file join $folder report.json]
    } else {
        set items [list [format {{"name": "corners", "status": "pass", "text": "%s"}} [join $corners {, }]]]
        if {$samples > 0} {
            lappend items [format {{"name": "vref_spread/schematic", "status": "pass", "text": "0.0044 (at most 0.005) at tt, sigma/mean of %d samples"}} $samples]
        }
        set channel [open [file join $folder report.json] w]
        puts $channel "{\"checks\": {\"spec\": {\"items\": \[[join $items {, }]\]}}}"
        close $channel
    }
    return $folder
}

# The runs of the fixture report, all at the one case, less those in LEFT_OUT
proc full_runs {static_case sample_case {left_out {}}} {
    set runs {}
    foreach corner {tt ss ff sf fs} {
        lappend runs [list static $corner $static_case]
    }
    for {set sample 1} {$sample <= 40} {incr sample} {
        lappend runs [list mismatch tt_sample_$sample $sample_case]
    }
    return [lmap run $runs {
        if {[join [lrange $run 0 1] /] in $left_out} continue
        set run
    }]
}

# run_check with the test counts and the program's bound
proc check {folder} {
    global sizing vref_bound
    return [run_check $folder $sizing $vref_bound]
}

proc outcomes_of {bench case} {
    global cases
    set path [file join $cases $case.txt]
    return [log_outcomes $bench [read_text $path] $path]
}

proc counts {} {
    global sizing
    return [drawn_counts $sizing]
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-7}
}

# hand formula and counts

test hand_formula_one_point {
    set hand [expr {4 * 0.0835 + (16.0 / 29) * 0.63}]
    expect {[near [hand_vref [counts] 0.63 0.0835] $hand]} "hand VREF [hand_vref [counts] 0.63 0.0835], not $hand"
    set run [run_errors mismatch tt_sample_7 [outcomes_of mismatch one_point] [counts]]
    set relative [expr {(0.68 - $hand) / $hand}]
    expect {[near [dict get $run worst] $relative]} "error [dict get $run worst], not $relative"
    expect {[dict get $run point] eq "sample 7"} "point [dict get $run point]"
    expect {[dict get $run points] == 1} "[dict get $run points] points"
}

test counts_from_sizing {
    set counts [counts]
    expect {[dict get $counts r0] == 4 && [dict get $counts r1] == 29 && [dict get $counts r2] == 16} "counts $counts"
}

test project_sizing_reads {
    set counts [drawn_counts [file join $root design bg_ua sizing.tcl]]
    expect {[dict size $counts] == 3} "counts $counts"
}

test sizing_without_r2_fails {
    refused {drawn_counts [file join $cases sizing_no_r2.txt]} "no r2_units"
}

test static_log_of_tt {
    set run [run_errors static tt [outcomes_of static static_tt] [counts]]
    expect {[dict get $run points] == 3} "[dict get $run points] points"
    expect {[dict get $run point] eq "125 C"} "worst at [dict get $run point]"
    expect {abs([dict get $run worst] + 0.000766) < 1e-5} "worst [dict get $run worst]"
}

# the bound

test just_inside_passes {
    lassign [check [layout inside {{static tt inside} {mismatch tt_sample_1 sample_small}}]] code lines
    expect {$code == 0} "code $code: $lines"
    expect {[string match "worst +1.490 % at spec/static/tt, 125 C, within the bound of 1.500 %" [lindex $lines end]]} "last line: [lindex $lines end]"
}

test just_past_fails {
    lassign [check [layout past {{static tt past} {mismatch tt_sample_1 sample_small}}]] code lines
    expect {$code == 1} "code $code: $lines"
    expect {[string match "worst -1.510 % at spec/static/tt, -40 C, over the bound of 1.500 %" [lindex $lines end]]} "last line: [lindex $lines end]"
}

# picking the worst

test worst_by_magnitude {
    set run [run_errors static tt [outcomes_of static signs] [counts]]
    expect {[dict get $run point] eq "125 C"} "worst at [dict get $run point]"
    expect {abs([dict get $run worst] + 0.008) < 1e-5} "worst [dict get $run worst]"
}

test worst_at_first_point {
    set run [run_errors static tt [outcomes_of static worst_first] [counts]]
    expect {[dict get $run point] eq "27 C"} "worst at [dict get $run point]"
    expect {abs([dict get $run worst] + 0.009) < 1e-5} "worst [dict get $run worst]"
}

test worst_at_last_point {
    set run [run_errors static tt [outcomes_of static worst_last] [counts]]
    expect {[dict get $run point] eq "-40 C"} "worst at [dict get $run point]"
    expect {abs([dict get $run worst] - 0.009) < 1e-5} "worst [dict get $run worst]"
}

test worst_in_first_log {
    set folder [layout first_log {{static tt static_tt} {mismatch tt_sample_1 sample_large} {mismatch tt_sample_2 sample_small}}]
    lassign [check $folder] code lines
    expect {$code == 0} "code $code: $lines"
    expect {[string match "worst -0.900 % at spec/mismatch/tt_sample_1, sample 1,*" [lindex $lines end]]} "last line: [lindex $lines end]"
}

test worst_in_second_log {
    set folder [layout second_log {{static tt static_tt} {mismatch tt_sample_1 sample_small} {mismatch tt_sample_2 sample_large}}]
    lassign [check $folder] code lines
    expect {$code == 0} "code $code: $lines"
    expect {[string match "worst -0.900 % at spec/mismatch/tt_sample_2, sample 2,*" [lindex $lines end]]} "last line: [lindex $lines end]"
}

# refusals and other benches

test refused_point_reported {
    set folder [layout refused {{static tt refused_hot} {mismatch tt_sample_1 sample_small} {mismatch tt_sample_2 sample_small} {mismatch tt_sample_3 mismatch_dead}}]
    lassign [check $folder] code lines
    expect {$code == 0} "code $code: $lines"
    expect {"spec/static/tt: 2 points, worst -0.300 % at -40 C, refused at 125 C" in $lines} "lines: $lines"
    expect {"spec/mismatch/tt_sample_3: 0 points, refused at sample 3" in $lines} "lines: $lines"
}

test every_point_refused_fails {
    lassign [check [layout dead {{static tt dead} {mismatch tt_sample_1 mismatch_dead}}]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*every point was refused*" $lines]} "lines: $lines"
}

test startup_log_skipped {
    set folder [layout startup {{static tt inside} {mismatch tt_sample_1 sample_small} {startup tt startup}}]
    lassign [check $folder] code lines
    expect {$code == 0} "code $code: $lines"
    expect {[lsearch -glob $lines "spec/startup/tt: skipped*"] >= 0} "lines: $lines"
}

test startup_log_alone_fails {
    global signoff_report
    lassign [check [layout startup_alone {{startup tt startup}} $signoff_report]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*45 of the 45 runs that report.json lists have no run.log*" $lines]} "lines: $lines"
}

# runs that report.json lists

test report_lists_every_run {
    set runs [expected_runs [file dirname $signoff_report]]
    expect {[llength $runs] == 45} "[llength $runs] runs"
    expect {[lrange $runs 0 5] eq {spec/static/tt spec/static/ss spec/static/ff spec/static/sf spec/static/fs spec/mismatch/tt_sample_1}} "runs [lrange $runs 0 5]"
    expect {[lindex $runs end] eq "spec/mismatch/tt_sample_40"} "last run [lindex $runs end]"
}

test every_run_present_passes {
    lassign [check [layout every_run [full_runs static_tt sample_small] $signoff_report]] code lines
    expect {$code == 0} "code $code: $lines"
    expect {[lindex $lines 1] eq "45 static and mismatch runs listed in report.json, all present"} "lines: $lines"
    expect {[string match "worst +0.400 % at spec/mismatch/tt_sample_1,*" [lindex $lines end]]} "last line: [lindex $lines end]"
}

test one_static_corner_missing_fails {
    set folder [layout no_fs [full_runs static_tt sample_small {static/fs}] $signoff_report]
    lassign [check $folder] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*1 of the 45 runs that report.json lists have no run.log: spec/static/fs" [lindex $lines end]]} "lines: $lines"
}

test last_sample_missing_fails {
    set folder [layout no_sample_40 [full_runs static_tt sample_small {mismatch/tt_sample_40}] $signoff_report]
    lassign [check $folder] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*1 of the 45 runs*: spec/mismatch/tt_sample_40" [lindex $lines end]]} "lines: $lines"
}

test unlisted_sample_fails {
    set runs [linsert [full_runs static_tt sample_small] end {mismatch tt_sample_41 sample_small}]
    lassign [check [layout sample_41 $runs $signoff_report]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*report.json lists no run spec/mismatch/tt_sample_41" [lindex $lines end]]} "lines: $lines"
}

# One mismatch log and nothing else, a folder that passed at +0.400 % while
# the check did not know which runs to expect
proc one_log {} {
    global cases scratch
    set folder [file join $scratch one_log]
    file delete -force $folder
    file mkdir [file join $folder spec mismatch tt_sample_1]
    file copy [file join $cases sample_small.txt] [file join $folder spec mismatch tt_sample_1 run.log]
    return $folder
}

test one_log_without_report_fails {
    lassign [check [one_log]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*there is no */one_log/report.json" [lindex $lines end]]} "lines: $lines"
}

test one_log_with_report_fails {
    set folder [one_log]
    file copy $signoff_report [file join $folder report.json]
    lassign [check $folder] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*44 of the 45 runs that report.json lists have no run.log: spec/static/tt, *, spec/mismatch/tt_sample_2, *, spec/mismatch/tt_sample_40" [lindex $lines end]]} "lines: $lines"
    expect {![string match "*tt_sample_1,*" [lindex $lines end]]} "sample 1 named missing: $lines"
}

test garbled_report_fails {
    set runs [full_runs static_tt sample_small]
    lassign [check [layout report_garbled $runs [file join $cases report_garbled.json]]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*can't read */report.json as JSON*" [lindex $lines end]]} "lines: $lines"
}

test report_without_corners_fails {
    set runs [full_runs static_tt sample_small]
    lassign [check [layout report_no_corners $runs [file join $cases report_no_corners.json]]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*0 corners items where one was due*" $lines]} "lines: $lines"
}

test report_without_sample_count_fails {
    set runs [full_runs static_tt sample_small]
    lassign [check [layout report_no_samples $runs [file join $cases report_no_samples.json]]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*no sample count of the vref_spread row*" $lines]} "lines: $lines"
}

test report_with_two_sample_counts_fails {
    set runs [full_runs static_tt sample_small]
    lassign [check [layout report_two_counts $runs [file join $cases report_two_counts.json]]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*different samples*" $lines]} "lines: $lines"
}

test report_of_layout_without_static_fails {
    lassign [check [layout no_static {{mismatch tt_sample_1 sample_small}}]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*the corners item reads ''*" $lines]} "lines: $lines"
}

# logs and folders that can't be read

test missing_folder_fails {
    file delete -force [file join $scratch no_such_folder]
    lassign [check [file join $scratch no_such_folder]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*there is no run folder*" $lines]} "lines: $lines"
}

test empty_folder_fails {
    lassign [check [layout empty {} $signoff_report]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*no run.log under*" $lines]} "lines: $lines"
}

test garbled_number_fails {
    refused {outcomes_of static garbled} "vbe_v is not a number"
}

test cut_off_triple_fails {
    refused {outcomes_of static cut_off} "cut off, vref_v where dvbe_v was due"
}

test triple_cut_at_end_fails {
    refused {outcomes_of mismatch cut_at_end} "cut off, the log ends where vbe_v was due"
}

test out_of_order_fails {
    refused {outcomes_of mismatch out_of_order} "vbe_v without a vref_v"
}

test two_temperatures_fail {
    refused {outcomes_of static two_temperatures} "2 of 3 temperatures"
}

test mismatch_log_without_outcome_fails {
    refused {outcomes_of mismatch empty} "0 outcomes"
}

test garbled_log_in_folder_fails {
    lassign [check [layout garbled {{static tt garbled} {mismatch tt_sample_1 sample_small}}]] code lines
    expect {$code == 2} "code $code: $lines"
    expect {[string match "*vbe_v is not a number*" $lines]} "lines: $lines"
}

test command_exits_2_on_missing_folder {
    set program [file join $root benches bg_ua vref_check.tcl]
    set code [catch {exec [info nameofexecutable] $program [file join $scratch no_such_folder] 2>@1} printed options]
    expect {$code == 1} "the command exited 0: $printed"
    expect {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} "no exit status: $printed"
    expect {[lindex [dict get $options -errorcode] 2] == 2} "exit [lindex [dict get $options -errorcode] 2]: $printed"
}

finish

# coign::check: signoff's report, the rule part and the rings around a cell

set check_inputs [file join $root tests cases check]
set check_scratch [file join $scratch check]
file mkdir $check_scratch

# Runs SCRIPT with coign::layout_check replaced by a proc of BODY, or
# with none at all when BODY is empty, and puts the real one back after
proc with_layout_check {body script} {
    set saved 0
    if {[info commands ::coign::layout_check] ne ""} {
        rename ::coign::layout_check ::coign::layout_check_saved
        set saved 1
    }
    if {$body ne ""} {
        proc ::coign::layout_check {cell args} $body
    }
    try {
        uplevel 1 $script
    } finally {
        if {[info commands ::coign::layout_check] ne ""} {
            rename ::coign::layout_check {}
        }
        if {$saved} {
            rename ::coign::layout_check_saved ::coign::layout_check
        }
    }
}

# The real rule check once coign/layout_check.tcl is loaded, else one
# that passes every cell
proc with_some_layout_check {script} {
    if {[info commands ::coign::layout_check] ne ""} {
        return [uplevel 1 $script]
    }
    uplevel 1 [list with_layout_check {return {status pass items {}}} $script]
}

# Runs SCRIPT with the stand-in signoff first on PATH, copying REPORT
# (none when empty), and restores PATH and the stand-in's variables
proc with_stand_in {report script} {
    global env check_inputs check_scratch
    set bin [file join $check_scratch bin]
    file mkdir $bin
    file copy -force [file join $check_inputs signoff] $bin
    file attributes [file join $bin signoff] -permissions 0755
    set path $env(PATH)
    set env(PATH) $bin:$path
    set env(CHECK_ARGS) [file join $check_scratch stand_in.args]
    file delete $env(CHECK_ARGS)
    if {$report ne ""} {
        set env(CHECK_REPORT) [file join $check_inputs $report]
    }
    try {
        uplevel 1 $script
    } finally {
        set env(PATH) $path
        unset -nocomplain env(CHECK_REPORT) env(CHECK_ARGS)
    }
}

# A folder of its own holding q as built and the hand-made ring cells
proc ring_folder {} {
    global cases check_inputs check_scratch
    set folder [file join $check_scratch rings]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases q.mag] [file join $cases q.spice] $folder
    foreach mag [glob -directory [file join $check_inputs rings] *.mag] {
        file copy $mag $folder
    }
    return $folder
}

# A folder of its own holding q alone, so that no ring cell is found
proc lone_folder {} {
    global cases check_scratch
    set folder [file join $check_scratch lone]
    if {![file exists [file join $folder q.mag]]} {
        file mkdir $folder
        file copy -force [file join $cases q.mag] [file join $cases q.spice] $folder
    }
    return $folder
}

# coign::check must fail, with every given word in its message
proc check_refused {script words} {
    set status [catch {uplevel 1 $script} message]
    expect {$status == 1} "passed: $script"
    foreach word $words {
        expect {[string first $word $message] >= 0} "message \"$message\" does not name $word"
    }
}

# real signoff runs

test check_passes_q {
    with_some_layout_check {
        set result [coign::check q -folder $cases]
    }
    foreach part {drc lvs rules} {
        expect {[dict get $result $part status] eq "pass"} "$part of q: [dict get $result $part]"
    }
    expect {[llength [dict get $result drc items]] > 0} "no drc item of q"
    # guard_q_ota_in is the request's ring, coign::guardring -around {q ota_in} -type ptap
    set cells [dict get $result cells]
    expect {[lindex $cells 0] eq "q" && [lsort [lrange $cells 1 end]] eq {guard_q guard_q_ota_in}} "cells checked: $cells"
    set toml [read_file [file join $root build check q signoff.toml]]
    expect {[string first {name = "coign_check_q"} $toml] >= 0} "configuration name"
    expect {[regexp -line {^row = false$} $toml]} "the one-cell configuration does not set row = false"
    expect {[string first "mag_path = \[\"[file normalize $cases]\"\]" $toml] >= 0} "mag_path of the folder"
}

test check_names_planted_drc_error {
    set folder [file join $check_scratch broken]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases q.mag] [file join $cases q.spice] $folder
    set env(CHECK_MAG) [file join $folder q.mag]
    try {
        exec magic -dnull -noconsole \
            -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
            [file join $check_inputs sliver.tcl] </dev/null 2>@1
    } finally {
        unset env(CHECK_MAG)
    }
    expect {[read_file [file join $folder q.mag]] ne [read_file [file join $cases q.mag]]} "the sliver was not planted"

    with_some_layout_check {
        set status [catch {coign::check q -folder $folder} message options]
    }
    expect {$status == 1} "q with a metal1 sliver passed"
    set report [json::json2dict [read_file [file join $root build signoff coign_check_q report.json]]]
    set failing {}
    foreach item [dict get $report checks drc items] {
        if {[dict get $item status] ne "pass"} {
            lappend failing [dict get $item name]
        }
    }
    expect {[llength $failing] > 0} "report.json has no failing drc item"
    foreach name $failing {
        expect {[string first $name $message] >= 0} "message \"$message\" does not name $name"
    }
    expect {[string first "drc failed" $message] >= 0} "message \"$message\" does not name drc"
    set parts [lindex [dict get $options -errorcode] 2]
    expect {[dict get $parts drc status] eq "fail"} "drc part of the error: [dict get $parts drc]"
}

# stand-in signoff

test check_runs_only_drc_and_lvs {
    with_stand_in report_pass.json {
        with_layout_check {return {status pass items {}}} {
            set result [coign::check q -folder [lone_folder]]
        }
        set arguments [string trim [read_file $env(CHECK_ARGS)]]
    }
    set configuration [file join $root build check q signoff.toml]
    expect {$arguments eq "run $configuration --only drc,lvs"} "signoff was run as: $arguments"
    expect {[dict get $result lvs items] eq {{name q status pass text {25 devices and 4 ports match}} {name q/port_order status pass text {as the .mag file's port numbers}}}} \
        "lvs items read as [dict get $result lvs items]"
}

test check_refuses_missing_report {
    # a passing report of an earlier run must not stand in for this one
    set stale [file join $root build signoff coign_check_q]
    file mkdir $stale
    file copy -force [file join $check_inputs report_pass.json] [file join $stale report.json]
    with_stand_in "" {
        with_layout_check {return {status pass items {}}} {
            check_refused {coign::check q -folder [lone_folder]} {report.json {SIGNOFF ERROR stand-in: no report}}
        }
    }
}

foreach {name report words} {
    check_refuses_report_without_drc report_no_drc.json {{no drc check}}
    check_refuses_report_without_lvs report_no_lvs.json {{no lvs check}}
    check_refuses_garbled_report report_garbled.json {{can't read}}
    check_refuses_report_of_other_configuration report_other_name.json {{report of coign,}}
    check_refuses_check_with_no_item_of_cell report_drc_empty.json {{drc check} {no item of q}}
    check_names_failing_lvs_item report_lvs_fail.json {{lvs failed} {24 devices in the layout}}
    check_refuses_verdict_against_checks report_verdict_fail.json {{says FAIL}}
    check_fails_check_not_passed report_drc_na.json {{drc failed} {status na}}
} {
    test $name [string map [list REPORT $report WORDS [list $words]] {
        with_stand_in REPORT {
            with_layout_check {return {status pass items {}}} {
                check_refused {coign::check q -folder [lone_folder]} WORDS
            }
        }
    }]
}

test check_refuses_missing_signoff {
    set empty [file join $check_scratch empty_bin]
    file mkdir $empty
    set path $env(PATH)
    set env(PATH) $empty
    try {
        with_layout_check {return {status pass items {}}} {
            check_refused {coign::check q -folder [lone_folder]} {{signoff is not on PATH}}
        }
    } finally {
        set env(PATH) $path
    }
    expect {$env(PATH) eq $path} "PATH was not restored"
}

test check_refuses_missing_cell {
    check_refused {coign::check no_such_cell -folder $cases} {no_such_cell.mag}
}

test check_refuses_folder_signoff_would_expand {
    set folder [file join $check_scratch {odd{cell}}]
    file mkdir $folder
    file copy -force [file join $cases q.mag] [file join $cases q.spice] $folder
    with_stand_in report_pass.json {
        with_layout_check {return {status pass items {}}} {
            check_refused {coign::check q -folder $folder} {{would expand}}
        }
    }
}

test check_refuses_unknown_option {
    check_refused {coign::check q -kit nokit} {-kit -folder}
}

# the rule part, through stand-ins of coign::layout_check

test check_refuses_missing_layout_check {
    with_stand_in report_pass.json {
        with_layout_check {} {
            check_refused {coign::check q -folder [lone_folder]} {{rules can't run} layout_check}
        }
    }
}

test check_refuses_layout_check_that_raises {
    with_stand_in report_pass.json {
        with_layout_check {error "no intent in $cell"} {
            check_refused {coign::check q -folder [lone_folder]} {{rules can't run} {no intent in q}}
        }
    }
}

test check_refuses_garbled_layout_check_result {
    with_stand_in report_pass.json {
        with_layout_check {return {status pass}} {
            check_refused {coign::check q -folder [lone_folder]} {{rules can't run} {not a status and items}}
        }
    }
}

test check_judges_rings_around_cell {
    set folder [ring_folder]
    set ::check_rule_calls {}
    with_stand_in report_pass_rings.json {
        with_layout_check {
            lappend ::check_rule_calls $cell
            if {$cell eq "guard_two"} {
                return {status fail items {{rule ring.closed cell guard_two status fail place {12.0 3.5} text {ring around q is open on its left side}}}}
            }
            return {status pass items {}}
        } {
            check_refused {coign::check q -folder $folder} {{rules failed} ring.closed guard_two {12.0 3.5}}
        }
    }
    expect {$::check_rule_calls eq {q guard_q guard_two}} "layout_check ran on $::check_rule_calls"
    set toml [read_file [file join $root build check q signoff.toml]]
    expect {[string first {cells = ["q", "guard_q", "guard_two"]} $toml] >= 0} "signoff is not given the ring cells"
}

test check_refuses_report_without_ring_cell {
    set folder [ring_folder]
    with_stand_in report_pass.json {
        with_layout_check {return {status pass items {}}} {
            check_refused {coign::check q -folder $folder} {{no item of guard_q}}
        }
    }
}

test check_passes_rings_that_pass {
    set folder [ring_folder]
    with_stand_in report_pass_rings.json {
        with_layout_check {return [list status pass items [list [list rule ring.closed cell $cell status pass place {} text closed]]]} {
            set result [coign::check q -folder $folder]
        }
    }
    set cells {}
    foreach item [dict get $result rules items] {
        lappend cells [dict get $item cell]
    }
    expect {[dict get $result rules status] eq "pass"} "rules: [dict get $result rules]"
    expect {$cells eq {q guard_q guard_two}} "rule items of $cells"
}

# A failing item under a passing status is still a failure
test check_fails_failing_item_under_pass {
    with_stand_in report_pass.json {
        with_layout_check {return {status pass items {{rule dummies.ring cell q status fail place {} text {ring has 15 dummies}}}}} {
            check_refused {coign::check q -folder [lone_folder]} {{rules failed} dummies.ring}
        }
    }
}

# finding ring cells by their recorded intent

test rings_around_hand_made_cells {
    set folder [file join $check_inputs rings]
    expect {[coign::check_rings_around q $folder] eq {guard_q guard_two}} "around q: [coign::check_rings_around q $folder]"
    expect {[coign::check_rings_around ota_in $folder] eq {guard_q}} "around ota_in: [coign::check_rings_around ota_in $folder]"
    expect {[coign::check_rings_around q24 $folder] eq {guard_q24_ntap}} "around q24: [coign::check_rings_around q24 $folder]"
    expect {[coign::check_rings_around q_small $folder] eq {guard_q_small}} "around q_small: [coign::check_rings_around q_small $folder]"
    expect {[coign::check_rings_around q_bare $folder] eq {guard_net_q guard_two}} "around q_bare: [coign::check_rings_around q_bare $folder]"
    expect {[coign::check_rings_around plain $folder] eq {}} "around plain: [coign::check_rings_around plain $folder]"
}

test rings_around_built_cases {
    expect {"guard_q" in [coign::check_rings_around q $cases]} "guard_q is not found around q"
    expect {"guard_q24_ntap" ni [coign::check_rings_around q $cases]} "guard_q24_ntap is found around q"
    expect {[coign::check_rings_around q24 $cases] eq {guard_q24_ntap}} "around q24: [coign::check_rings_around q24 $cases]"
}

foreach {file words} {
    wrong_type  {ptop}
    no_around   {{has no around}}
    not_a_dict  {{is not a ring}}
    unbalanced  {{can't read coign_rings}}
    empty       {{can't read coign_rings}}
    no_cell     {{no cell}}
} {
    test rings_refuses_$file [string map [list FILE $file WORDS [list $words]] {
        set path [file join $check_inputs garbled FILE.mag]
        set status [catch {coign::check_read_rings $path} message]
        expect {$status == 1} "FILE.mag was read as $message"
        foreach word WORDS {
            expect {[string first $word $message] >= 0} "message \"$message\" does not name $word"
        }
    }]
}

test rings_search_stops_at_garbled_cell {
    set status [catch {coign::check_rings_around q [file join $check_inputs garbled]} message]
    expect {$status == 1} "a garbled ring cell was skipped"
}

# The request's unnamed ring call, drawn by a copy of coign with the
# The ring is drawn by a copy of coign patched by the guardring_side_removed
# fault, and coign::check q must fail on that ring alone
proc ring_side_removed {folder_name cells call ring} {
    global check_scratch root cases env
    set copy [file join $check_scratch $folder_name]
    set folder [file join $copy cells]
    file delete -force $copy
    file mkdir $folder
    file copy [file join $root coign.tcl] [file join $root coign] $copy
    exec patch -p1 -s -d $copy < [file join $root tests faults guardring_side_removed.patch]
    foreach cell $cells {
        file copy [file join $cases $cell.mag] [file join $cases $cell.spice] $folder
    }
    set script [file join $copy ring.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $copy coign.tcl]]
    puts $channel [list coign::setup -out $folder]
    puts $channel "if {\[catch {$call} message\]} {puts stderr \$message; exit 1}"
    puts $channel {exit 0}
    close $channel
    exec magic -dnull -noconsole \
        -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script </dev/null >/dev/null
    expect {[file exists [file join $folder $ring.mag]]} "the patched coign wrote no $ring"

    set status [catch {coign::check q -folder $folder} message options]
    expect {$status == 1} "coign::check q passed with one side of $ring removed"
    expect {[regexp "rules failed: ring in $ring at \[-0-9.\]+ \[-0-9.\]+" $message]} "message \"$message\" names no open ring of $ring"
    set parts [lindex [dict get $options -errorcode] 2]
    expect {[dict get $parts drc status] eq "pass" && [dict get $parts lvs status] eq "pass"} \
        "drc or lvs failed as well, so the ring was not caught by the rule check alone"
}

test check_q_fails_with_ring_side_removed {
    ring_side_removed side_removed {q} {coign::guardring -around {q} -type ptap} guard_q
}

# the request's script verbatim
test check_q_fails_with_request_ring_side_removed {
    ring_side_removed request_side_removed {q ota_in} {coign::guardring -around {q ota_in} -type ptap} guard_q_ota_in
}

# tcllib missing: coign loads, and only coign::check fails, naming json
test coign_loads_without_json {
    global env check_inputs
    set env(COIGN_FOLDER) [lone_folder]
    try {
        set status [catch {
            exec magic -dnull -noconsole \
                -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
                [file join $check_inputs without_json.tcl] </dev/null 2>@1
        } output]
    } finally {
        unset env(COIGN_FOLDER)
    }
    expect {$status == 0} "the Magic run failed: $output"
    expect {[regexp -line {^json refused: } $output]} "json was not out of reach: $output"
    expect {[regexp -line {^loaded$} $output]} "coign.tcl did not load without json: $output"
    expect {[regexp -line {^check exited 1: coign::check: .*json} $output]} "coign::check did not fail on json: $output"
}

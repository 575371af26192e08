# Layout rule check: built cases, planted faults, hand-made inputs and the pure parts

set rule_cases [file join $scratch rule_cases]
set rule_inputs [file join $root tests cases layout_check]
set magic_rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc rule_check {cell folder} {
    global scratch
    return [coign::layout_check $cell -folder $folder -scratch [file join $scratch layout_check $cell]]
}

proc rule_items {result rule status} {
    set found {}
    foreach item [dict get $result items] {
        if {[dict get $item rule] eq $rule && [dict get $item status] eq $status} {
            lappend found $item
        }
    }
    return $found
}

# A failing item of the rule whose place lies in the area grown by margin (um)
proc failed_near {result rule area margin} {
    lassign $area x1 y1 x2 y2
    foreach item [rule_items $result $rule fail] {
        if {[llength [dict get $item place]] != 2} {
            continue
        }
        lassign [dict get $item place] x y
        if {$x >= $x1 - $margin && $x <= $x2 + $margin && $y >= $y1 - $margin && $y <= $y2 + $margin} {
            return 1
        }
    }
    return 0
}

proc raises {script words} {
    set status [catch {uplevel #0 $script} message]
    expect {$status == 1} "no error from: $script"
    foreach word $words {
        expect {[string first $word $message] >= 0} "message \"$message\" does not name $word"
    }
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy of a built cell with one property line replaced
proc intent_variant {cell key value} {
    global cases scratch
    set folder [file join $scratch intent_variant]
    file mkdir $folder
    set text [read_file [file join $cases $cell.mag]]
    set count [regsub -line "^string $key .*\$" $text "string $key $value" text]
    if {!$count} {
        error "$cell.mag has no $key"
    }
    write_text [file join $folder $cell.mag] $text
    return $folder
}

# built cases

foreach {name rules} {
    q {dummies centroid}
    q_bare {dummies centroid}
    q24 {dummies centroid}
    q_small {dummies centroid}
    guard_q {ring}
    guard_q24_ntap {ring}
    r {dummies centroid}
    r_bg {dummies centroid}
    r_blocks {dummies}
    r_bare {dummies centroid}
    guard_r {ring}
    r_wide {dummies centroid}
    r_short {dummies}
    n4 {intent}
    mp3 {intent}
    ota_in {dummies centroid}
    pair_ab {dummies}
    pair_lvt {dummies centroid}
    bias {dummies centroid}
    bias_unit500 {dummies centroid}
    sink {dummies centroid}
    mp_lvt {dummies centroid}
} {
    test layout_check_passes_$name [string map [list NAME $name RULES [list $rules]] {
        set result [rule_check NAME $cases]
        foreach item [dict get $result items] {
            expect {[dict get $item status] eq "pass"} "[dict get $item rule] fails: [dict get $item text]"
        }
        expect {[dict get $result status] eq "pass"} "status [dict get $result status]"
        foreach rule RULES {
            expect {[llength [rule_items $result $rule pass]] == 1} "no passing $rule item"
        }
    }]
}

# planted faults, on copies built by tests/rule_cases.tcl

test layout_check_rule_cases_built {
    file delete -force $rule_cases
    set status [catch {exec magic -dnull -noconsole -rcfile $magic_rc [file join $root tests rule_cases.tcl] \
        </dev/null >& [file join $scratch rule_cases.log]} message]
    expect {$status == 0} "tests/rule_cases.tcl failed: $message"
    expect {[file isfile [file join $rule_cases manifest.txt]]} "no manifest.txt in $rule_cases"
}

set planted {}
if {[file isfile [file join $rule_cases manifest.txt]]} {
    foreach line [split [string trim [read_file [file join $rule_cases manifest.txt]]] \n] {
        lassign $line name rule area
        dict set planted $name [list $rule $area]
    }
}
# A missing dummy is reported at the column that took its place, so those
# cases get a margin of two column pitches (r) or one finger with its
# diffusion break (bias, at 4 um gates)
foreach {name margin} {ring_gap 0.5 ring_side 0.5 q_dummy_missing 0.5 q_dummy_on_en 0.5 q_centre_moved 0.5
        r_dummy_missing 1.5 r_dummy_floating 0.5 r_segment_shifted 0.5
        ota_gate_shifted 0.5 bias_dummy_missing 5.0} {
    test layout_check_catches_$name [string map [list NAME $name MARGIN $margin] {
        expect {[dict exists $planted NAME]} "tests/rule_cases.tcl built no NAME"
        lassign [dict get $planted NAME] rule area
        set result [rule_check NAME $rule_cases]
        expect {[dict get $result status] eq "fail"} "NAME passes"
        expect {[failed_near $result $rule $area MARGIN]} \
            "no failing $rule item within MARGIN um of $area: [dict get $result items]"
    }]
}

# The centre unit moved by one step fails the centroid and nothing else
test layout_check_centre_moved_keeps_dummies {
    set result [rule_check q_centre_moved $rule_cases]
    expect {![llength [rule_items $result dummies fail]]} "dummies fail: [rule_items $result dummies fail]"
    set item [lindex [rule_items $result centroid fail] 0]
    expect {[string match "*group E1 *5.00 nm in x and 0.00 nm in y*" [dict get $item text]]} [dict get $item text]
}

# R0 of r with one body moved by 20 nm is 5 nm off centre and fails; by
# 15 nm it is 3.75 nm off and passes
test layout_check_segment_shifted_keeps_dummies {
    set result [rule_check r_segment_shifted $rule_cases]
    expect {![llength [rule_items $result dummies fail]]} "dummies fail: [rule_items $result dummies fail]"
    set item [lindex [rule_items $result centroid fail] 0]
    expect {[string match "*group R0 of 4: centroid 5.00 nm in x and 0.00 nm in y*" [dict get $item text]]} [dict get $item text]
}
test layout_check_segment_nudged_passes {
    set result [rule_check r_segment_nudged $rule_cases]
    expect {[dict get $result status] eq "pass"} "[dict get $result items]"
    set item [lindex [rule_items $result centroid pass] 0]
    expect {[string match "*group R0 of 4: centroid 3.75 nm in x*" [dict get $item text]]} [dict get $item text]
}
# The fourth gate of ota_in moved right by 20 nm puts DA's centroid of
# four gates 5 nm off centre
test layout_check_gate_shifted_keeps_dummies {
    set result [rule_check ota_gate_shifted $rule_cases]
    expect {![llength [rule_items $result dummies fail]]} "dummies fail: [rule_items $result dummies fail]"
    set item [lindex [rule_items $result centroid fail] 0]
    expect {[string match "*group DA of 4: centroid 5.00 nm in x and 0.00 nm in y*" [dict get $item text]]} [dict get $item text]
}
test layout_check_floating_dummy_named {
    set result [rule_check r_dummy_floating $rule_cases]
    set texts [lmap item [rule_items $result dummies fail] {dict get $item text}]
    expect {[llength [lsearch -all $texts "*neither a dummy nor a segment of R0, R1, R2"]] == 1} "$texts"
}

# hand-made ring geometry

test layout_check_hand_ring_closed {
    set result [rule_check lc_ring $rule_inputs]
    expect {[dict get $result status] eq "pass"} "[dict get $result items]"
    expect {[llength [rule_items $result ring pass]] == 1} "no passing ring item"
}
test layout_check_hand_ring_gap {
    set result [rule_check lc_ring_gap $rule_inputs]
    expect {[failed_near $result ring {-1 0.495 -0.59 0.5} 0.01]} "gap not found at x -1, y 0.5: [dict get $result items]"
}
test layout_check_hand_ring_wrong_type {
    set folder [file join $scratch hand_ntap]
    file mkdir $folder
    file copy -force [file join $rule_inputs lc_core.mag] $folder
    write_text [file join $folder lc_ring.mag] [string map {{type ptap} {type ntap}} \
        [read_file [file join $rule_inputs lc_ring.mag]]]
    set result [rule_check lc_ring $folder]
    set items [rule_items $result ring fail]
    expect {[llength $items] == 1 && [string match "no ntap tap*" [dict get [lindex $items 0] text]]} \
        "a ring with no ntap: [dict get $result items]"
}
test layout_check_hand_ring_unplaced {
    set folder [file join $scratch hand_unplaced]
    file mkdir $folder
    file copy -force [file join $rule_inputs lc_core.mag] $folder
    write_text [file join $folder lc_ring.mag] [string map {{around lc_core} {around lc_other}} \
        [read_file [file join $rule_inputs lc_ring.mag]]]
    set result [rule_check lc_ring $folder]
    expect {[llength [rule_items $result ring fail]] == 1} "a ring around a cell not placed: [dict get $result items]"
}

# can't run

test layout_check_refuses_missing_cell {
    raises {rule_check no_such_cell $cases} {no_such_cell.mag}
}
test layout_check_refuses_missing_child {
    raises {rule_check lc_orphan $rule_inputs} {lc_missing}
}
test layout_check_refuses_unknown_option {
    raises {coign::layout_check q -fold $cases} {-fold}
}
test layout_check_refuses_without_pdk {
    set kept $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        raises {rule_check q $cases} {{PDK_ROOT is not set}}
    } finally {
        set env(PDK_ROOT) $kept
    }
}
test layout_check_refuses_without_magic {
    set kept $env(PATH)
    set env(PATH) [file join $scratch empty_path]
    try {
        raises {rule_check q $cases} {{magic is not on PATH}}
    } finally {
        set env(PATH) $kept
    }
}
test layout_check_refuses_unknown_dummies {
    raises {rule_check q [intent_variant q coign_dummies half]} {coign_dummies half}
}
test layout_check_refuses_res_dummies_not_a_count {
    raises {coign::layout_rules::intent_read {coign_device res_xhigh_po coign_dummies two coign_groups {R0 R1}}} {{coign_dummies two}}
    raises {coign::layout_rules::intent_read {coign_device res_xhigh_po coign_dummies -1 coign_groups {R0 R1}}} {{coign_dummies -1}}
}
test layout_check_res_dummies_zero_read {
    set intent [coign::layout_rules::intent_read {coign_device res_xhigh_po coign_dummies 0 coign_groups {R0 R1}}]
    expect {[dict get $intent dummies] == 0} "$intent"
}
test layout_check_refuses_unknown_centroid {
    raises {rule_check q [intent_variant q coign_centroid yes]} {coign_centroid yes}
}
test layout_check_refuses_unknown_ring_type {
    raises {coign::layout_rules::intent_read {coign_rings {{type xtap net VSS around q}}}} {xtap}
}
test layout_check_refuses_ring_not_a_list_of_dicts {
    raises {coign::layout_rules::intent_read {coign_rings {type ptap net VSS around q}}} {coign_rings}
}
test layout_check_refuses_unknown_ring_key {
    raises {coign::layout_rules::intent_read {coign_rings {{type ptap net VSS around q width 2}}}} {width}
}
test layout_check_refuses_pattern_not_square {
    raises {coign::layout_rules::intent_read {coign_dummies ring coign_pattern centroid3x4 coign_groups {E1 EN}}} {centroid3x4}
}
test layout_check_refuses_dummies_without_groups {
    raises {coign::layout_rules::intent_read {coign_dummies none}} {coign_groups}
}

# readers

test layout_check_ext_garbled_device {
    raises {coign::layout_rules::ext_read [file join $rule_inputs garbled_device.ext]} {garbled_device.ext line 7}
}
test layout_check_ext_unknown_line {
    raises {coign::layout_rules::ext_read [file join $rule_inputs unknown_line.ext]} {line 7 transistor}
}
test layout_check_ext_missing {
    raises {coign::layout_rules::ext_read [file join $rule_inputs missing.ext]} {missing.ext}
}
test layout_check_ext_without_scale {
    raises {coign::layout_rules::ext_parse "version 8.3\n" text} {scale}
}
test layout_check_ext_other_scale {
    raises {coign::layout_rules::ext_parse "scale 1000 1 1000000\n" text} {scale}
}
test layout_check_ext_reads_pnp {
    set extracted [coign::layout_rules::ext_parse [join {
        {scale 1000 1 500000}
        {device msubckt sky130_fd_pr__pnp_05v5_W3p40L3p40 -542 -542 -541 -541 "None" "B" 0 0 "E1" 0 462400,2720 "C" 0 0}
        {equiv "VSS" "C"}
    } \n] text]
    set device [lindex [dict get $extracted devices] 0]
    set roles [coign::layout_rules::device_roles $device]
    expect {[dict get $roles base] eq "B" && [dict get $roles emitter] eq "E1" && [dict get $roles collector] eq "C"} $roles
    expect {[dict get $device box] eq {-542 -542 -541 -541}} [dict get $device box]
    set net [coign::layout_rules::net_names [dict get $extracted equiv]]
    expect {[coign::layout_rules::net_of $net C] eq [coign::layout_rules::net_of $net VSS]} "equiv not followed"
}
test layout_check_mag_garbled {
    raises {coign::layout_rules::mag_read [file join $rule_inputs garbled.mag]} {line 6}
}
test layout_check_mag_missing {
    raises {coign::layout_rules::mag_read [file join $rule_inputs missing.mag]} {missing.mag}
}
test layout_check_mag_without_end {
    raises {coign::layout_rules::mag_parse "magic\ntech sky130A\n<< pdiff >>\nrect 0 0 1 1\n" text} {end}
}
test layout_check_mag_lambda_doubled {
    set layout [coign::layout_rules::mag_parse "magic\ntech sky130A\n<< pdiff >>\nrect 0 0 3 5\n<< end >>\n" text]
    expect {[dict get $layout layers pdiff] eq {{0 0 6 10}}} [dict get $layout layers pdiff]
}

# centroid arithmetic, in doubled internal units

test layout_check_worst_group_either_order {
    set small [dict create group A dx 2 dy 0 den 8]
    set large [dict create group B dx 0 dy -6 den 8]
    expect {[dict get [coign::layout_rules::worst_group [list $small $large]] group] eq "B"} "small, large"
    expect {[dict get [coign::layout_rules::worst_group [list $large $small]] group] eq "B"} "large, small"
}
test layout_check_worst_group_unequal_counts {
    # 3/4 of a step in a group of 1 against 5/8 in a group of 2
    set one [dict create group A dx 3 dy 0 den 4]
    set two [dict create group B dx 5 dy 0 den 8]
    expect {[dict get [coign::layout_rules::worst_group [list $one $two]] group] eq "A"} "one, two"
    expect {[dict get [coign::layout_rules::worst_group [list $two $one]] group] eq "A"} "two, one"
}
test layout_check_offset_half_step_passes {
    # A at x 0 and 1: centroid 0.5 from the centre of the bounding box of A and B
    set offsets [coign::layout_rules::centroid_offsets {A {{0 0} {2 0}} B {{-20 0} {20 0}}}]
    set worst [coign::layout_rules::worst_group $offsets]
    expect {[dict get $worst group] eq "A"} $worst
    expect {[coign::layout_rules::offset_passes $worst]} "half a step fails: $worst"
}
test layout_check_offset_one_step_fails {
    set offsets [coign::layout_rules::centroid_offsets {A {{0 0} {4 0}} B {{-20 0} {20 0}}}]
    set worst [coign::layout_rules::worst_group $offsets]
    expect {[dict get $worst group] eq "A"} $worst
    expect {![coign::layout_rules::offset_passes $worst]} "one step passes: $worst"
}
test layout_check_offset_one_step_in_y_fails {
    set offsets [coign::layout_rules::centroid_offsets {A {{0 0} {0 4}} B {{0 -20} {0 20}}}]
    expect {![coign::layout_rules::offset_passes [coign::layout_rules::worst_group $offsets]]} "one step in y passes"
}

# ring fill, in internal units

set square {{-10 -10 10 -8} {-10 8 10 10} {-10 -8 -8 8} {8 -8 10 8}}
test layout_check_ring_closed {
    expect {[coign::layout_rules::ring_leak $square {{-2 -2 2 2}}] eq ""} "closed ring leaks"
}
test layout_check_ring_one_step_gap {
    set open [lreplace $square 2 2 {-10 -8 -8 3} {-10 4 -8 8}]
    set leak [coign::layout_rules::ring_leak $open {{-2 -2 2 2}}]
    expect {$leak eq {-20 7}} "leak at $leak, not at the gap (doubled -20 7)"
}
test layout_check_ring_corner_only {
    # left side shifted down, so it meets the top side at one corner only
    set corner {{-10 -10 10 -8} {-8 8 10 10} {-10 -8 -8 8} {8 -8 10 8}}
    expect {[coign::layout_rules::ring_leak $corner {{-2 -2 2 2}}] ne ""} "ring closed at a corner only passes"
}
test layout_check_ring_side_missing {
    expect {[coign::layout_rules::ring_leak [lrange $square 0 2] {{-2 -2 2 2}}] ne ""} "three sides pass"
}
test layout_check_ring_cut_by_boxes {
    set rects [coign::layout_rules::subtract_boxes {{0 0 10 10}} {{2 2 4 4}}]
    set area 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    expect {$area == 96 && [llength $rects] == 4} $rects
}
test layout_check_corner_is_no_connection {
    expect {[llength [coign::layout_rules::components {{0 0 2 2} {2 2 4 4}}]] == 2} "corner joins"
    expect {[llength [coign::layout_rules::components {{0 0 2 2} {2 1 4 4}}]] == 1} "edge does not join"
}
test layout_check_lattice_tolerates_one_step {
    set axis [coign::layout_rules::lattice_axis {-100 -100 0 2 0 100 100} 30]
    expect {$axis eq {-100 100}} $axis
}

# dummy ring around a 1x1 block, at a pitch of 100 units (doubled 200)

proc hand_device {kind x y} {
    set nets [expr {$kind eq "dummy" ? {C C C} : {B E1 C}}]
    lassign $nets base emitter collector
    return [dict create kind $kind group [expr {$kind eq "dummy" ? "" : "E1"}] \
        centre [list [expr {200 * $x}] [expr {200 * $y}]] width 40 emitters 1 \
        model sky130_fd_pr__pnp_05v5_W3p40L3p40 base $base emitter $emitter collector $collector \
        box [list [expr {100 * $x}] [expr {100 * $y}] [expr {100 * $x + 1}] [expr {100 * $y + 1}]]]
}
test layout_check_dummy_ring_by_hand {
    set intent [dict create dummies ring side 1 pattern centroid1x1 groups {E1}]
    set devices [list [hand_device unit 0 0]]
    foreach {x y} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0} {
        lappend devices [hand_device dummy $x $y]
    }
    set items [coign::layout_rules::dummy_items hand $intent $devices]
    set places {}
    foreach item $items {
        if {[dict get $item status] eq "fail" && [llength [dict get $item place]] == 2} {
            lappend places [dict get $item place]
        }
    }
    expect {$places eq {{0.5 0.5}}} "missing dummy reported at $places, not at 0.5 0.5"
    lappend devices [hand_device dummy 1 1]
    set items [coign::layout_rules::dummy_items hand $intent $devices]
    expect {[llength $items] == 1 && [dict get [lindex $items 0] status] eq "pass"} $items
}

# stand-alone runner, from plain tclsh

proc runner {args} {
    global root
    set status [catch {exec tclsh [file join $root tests layout_check_all.tcl] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "runner did not run: $output"
        }
    }
    return [list $code $output]
}
test layout_check_runner_passes {
    lassign [runner $cases q guard_q] code output
    expect {$code == 0} $output
    expect {[regexp {layout check: 2 of 2 cells checked, \d+ items, 0 failed, 0 could not run} $output]} $output
}
test layout_check_runner_fails {
    lassign [runner $rule_cases q_dummy_missing ring_gap] code output
    expect {$code == 1} $output
    expect {[regexp -line {^layout check: q_dummy_missing dummies fail at \S+ \S+ um: } $output]} $output
    expect {[regexp -line {^layout check: ring_gap ring fail at \S+ \S+ um: } $output]} $output
}
test layout_check_runner_cannot_run {
    lassign [runner $cases no_such_cell] code output
    expect {$code == 1} $output
    expect {[string first "no_such_cell can't run" $output] >= 0} $output
}

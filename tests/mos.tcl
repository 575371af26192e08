# MOS primitives: bad input, finger order and extracted devices

# Fingers of one net pattern, for the pure orientation tests
proc finger_list {spec} {
    set list {}
    foreach {name source drain} $spec {
        lappend list [dict create name $name gate G source $source drain $drain]
    }
    return $list
}

proc orient_text {oriented} {
    return [join [lmap finger $oriented {
        format %s%s:%s-%s [expr {[dict get $finger broken] ? "| " : ""}] [dict get $finger name] \
            [dict get $finger left] [dict get $finger right]
    }]]
}

# bad input

test mos_refuse_unknown_device {
    refused {coign::device bad -device nfet_zz -w 1 -l 1} {-device nfet_zz nfet_01v8 pfet_01v8 pfet_01v8_lvt}
}
test mos_refuse_lvt_too_short {
    refused {coign::device bad -device pfet_01v8_lvt -w 1 -l 0.3} {pfet_01v8_lvt 0.3 0.35}
}
test mos_accept_lvt_shortest {
    set out [file join $scratch mos_short]
    coign::setup -out $out
    coign::device short -device pfet_01v8_lvt -w 1 -l 0.35
    expect {[string match "*l=0.35 w=1\n*" [read_file [file join $out short.spice]]]} [read_file [file join $out short.spice]]
}
test mos_refuse_gate_too_long {
    refused {coign::device bad -device nfet_01v8 -w 1 -l 20.5} {20.5 20.2 -stack}
}
test mos_refuse_stack_off_grid {
    refused {coign::device bad -device nfet_01v8 -w 1 -l 10 -stack 3} {-stack 3 grid}
}
test mos_refuse_narrow_finger {
    refused {coign::device bad -device nfet_01v8 -w 0.415 -l 1} {0.415 0.42}
}
test mos_refuse_wide_finger {
    refused {coign::device bad -device pfet_01v8 -w 20.005 -l 1} {20.005 15 {more fingers}}
}
test mos_refuse_zero_fingers {
    refused {coign::device bad -device nfet_01v8 -w 1 -l 1 -fingers 0} {-fingers 0}
}
test mos_refuse_zero_stack {
    refused {coign::device bad -device nfet_01v8 -w 1 -l 1 -stack 0} {-stack 0}
}
test mos_refuse_well_on_nmos {
    refused {coign::device bad -device nfet_01v8 -w 1 -l 1 -well VW} {-well nfet_01v8}
}
test mos_refuse_well_on_a_terminal {
    refused {coign::device bad -device pfet_01v8 -w 1 -l 1 -well S} {{-well S}}
}
test mos_refuse_odd_abba {
    refused {coign::pair bad -device pfet_01v8 -w 4 -l 2 -fingers 3 -style abba} {abba 3}
}
test mos_refuse_unknown_style {
    refused {coign::pair bad -device pfet_01v8 -w 4 -l 2 -fingers 4 -style aabb} {-style aabb abba ab}
}
test mos_refuse_zero_ratio {
    refused {coign::mirror bad -device nfet_01v8 -l 4 -ratios {1 0 2}} {ratio 0}
}
test mos_refuse_empty_ratios {
    refused {coign::mirror bad -device nfet_01v8 -l 4 -ratios {}} {-ratios empty}
}
test mos_refuse_mirror_half_finger_too_narrow {
    refused {coign::mirror bad -device nfet_01v8 -w 0.8 -l 4 -ratios {1}} {0.4 {half of -w 0.8} 0.42}
}
test mos_refuse_negative_dummies {
    refused {coign::pair bad -device nfet_01v8 -w 1 -l 1 -fingers 2 -style ab -dummies -1} {-dummies -1}
}
test mos_refuse_missing_length {
    refused {coign::device bad -device nfet_01v8 -w 1} {-l required}
}

# finger order and shared diffusion

test mos_orient_device_alternates {
    set text [orient_text [coign::mos_orient [finger_list {M0 S D M1 S D M2 S D}]]]
    expect {$text eq "M0:S-D M1:D-S M2:S-D"} $text
}
test mos_orient_abba_shares_every_region {
    set text [orient_text [coign::mos_orient [finger_list {A0 S DA B0 S DB B1 S DB A1 S DA}]]]
    expect {$text eq "A0:DA-S B0:S-DB B1:DB-S A1:S-DA"} $text
}
test mos_orient_ab_breaks_between_pairs {
    set text [orient_text [coign::mos_orient [finger_list {A0 S DA B0 S DB A1 S DA B1 S DB}]]]
    expect {$text eq "A0:DA-S B0:S-DB | A1:DA-S B1:S-DB"} $text
}
test mos_orient_dummies_stand_apart {
    set text [orient_text [coign::mos_orient [finger_list {D0 B B A0 S DA A1 S DA D1 B B}]]]
    expect {$text eq "D0:B-B | A0:S-DA A1:DA-S | D1:B-B"} $text
}

# The right half of a mirrored row is the left half reversed, breaks and all
test mos_orient_mirrored_is_symmetric {
    set fingers [finger_list {R0 S R X0 S X X1 S X Y0 S Y Y1 S Y X2 S X X3 S X R1 S R}]
    set oriented [coign::mos_orient_mirrored $fingers]
    set text [orient_text $oriented]
    set count [llength $oriented]
    for {set index 0} {$index < $count / 2} {incr index} {
        set a [lindex $oriented $index]
        set b [lindex $oriented end-$index]
        expect {[dict get $a left] eq [dict get $b right] && [dict get $a right] eq [dict get $b left]} "not mirrored at $index: $text"
        if {$index > 0} {
            expect {[dict get $a broken] == [dict get [lindex $oriented [expr {$count - $index}]] broken]} "breaks not mirrored at $index: $text"
        }
    }
}
test mos_orient_mirrored_refuses_a_row_that_is_not {
    set status [catch {coign::mos_orient_mirrored [finger_list {A0 S DA B0 S DB}]} message]
    expect {$status == 1 && [string match "*does not mirror*" $message]} $message
}

# extracted devices: model, gate length, finger width and count, dummies

foreach {name model length width devices dummies} {
    n4 sky130_fd_pr__nfet_01v8 0.5 2 4 0
    mp3 sky130_fd_pr__pfet_01v8_lvt 20 20 4 0
    ota_in sky130_fd_pr__pfet_01v8 2 4 8 0
    pair_ab sky130_fd_pr__nfet_01v8 1 1 8 2
    pair_lvt sky130_fd_pr__pfet_01v8_lvt 10 20 50 10
    bias sky130_fd_pr__nfet_01v8 4 0.5 24 2
    bias_unit500 sky130_fd_pr__nfet_01v8 12.5 10 48 4
    sink sky130_fd_pr__nfet_01v8 20 10 32 8
    mp_lvt sky130_fd_pr__pfet_01v8_lvt 20 20 16 4
} {
    test mos_extracted_$name [string map [list NAME $name MODEL $model LENGTH $length WIDTH $width \
            DEVICES $devices DUMMIES $dummies] {
        set count 0
        set found 0
        foreach line [split [extract_case NAME] \n] {
            if {![regexp {^X} $line]} {
                continue
            }
            expect {[llength $line] >= 8} "can't read \"$line\""
            lassign $line - drain gate source bulk model
            expect {$model eq "MODEL"} "device \"$line\""
            expect {[lsearch -exact $line l=LENGTH] > 0 && [lsearch -exact $line w=WIDTH] > 0} "size of \"$line\""
            incr count
            if {[llength [lsort -unique [list $drain $gate $source $bulk]]] == 1} {
                incr found
            }
        }
        expect {$count == DEVICES} "$count gates extracted, DEVICES drawn"
        expect {$found == DUMMIES} "$found dummy gates extracted, DUMMIES drawn"
    }]
}

test mos_mirror_outputs_in_the_netlist {
    set text [read_file [file join $cases bias.spice]]
    foreach {output units} {REF 1 OUT1 1 OUT2 1 OUT3 2 OUT4 2 OUT5 4} {
        set count [llength [regexp -all -inline -line "^XM${output}_\\d+ " $text]]
        expect {$count == 2 * $units} "$output has $count half-width fingers, not [expr {2 * $units}]"
    }
}
test mos_stack_in_series {
    set text [read_file [file join $cases mp3.spice]]
    expect {[regexp -line {^XM0_0 (\S+) G (\S+) VW } $text -> a b] && [regexp -line "^XM0_1 (\\S+) G (\\S+) VW " $text -> c d]} $text
    expect {[llength [lsort -unique [list $a $b $c $d]]] == 3} "M0's two gates do not share one inner node: $a $b $c $d"
}

# The two rows that doc/coign.md shows, as drawn
test mos_doc_rows {
    set text [read_file [file join $root doc coign.md]]
    set fingers {}
    foreach side {A B B A A B B A} {
        lappend fingers [dict create name $side gate G$side source S drain D$side]
    }
    set line {}
    foreach finger [coign::mos_orient $fingers] {
        if {![llength $line]} {
            lappend line [dict get $finger left]
        }
        lappend line [dict get $finger name] [dict get $finger right]
    }
    expect {[string first "    [join $line]\n" $text] >= 0} "doc/coign.md does not show \"[join $line]\""

    set half {}
    foreach netlist_line [split [read_file [file join $cases bias.spice]] \n] {
        if {[regexp {^XM(REF|OUT\d+)_\d+ } $netlist_line -> output] && [llength $half] < 11} {
            lappend half $output
        }
    }
    expect {[string first "    [join $half]\n" $text] >= 0} "doc/coign.md does not show \"[join $half]\""
}

# res_array: bad input, column order, extracted devices and R0 against the hand value

# One res_xhigh_po segment at 27 C from the kit's scalable model (the
# combined model set, as signoff simulates): body 2000 ohm/sq over the
# effective length and width, narrowed below 0.69 um for current crowding,
# and 188.2 ohm um over the head width at each end
proc res_hand {w l} {
    set leff [expr {$l - 0.0592}]
    set weff [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0)}]
    return [expr {2000.0 * $leff / $weff + 2 * 188.2 / ($weff + 1.41)}]
}

# Two figures agree when they differ by at most the given percent of the second
proc within {value reference percent} {
    return [expr {abs($value - $reference) <= $percent / 100.0 * abs($reference)}]
}

# Columns of each role as positions about the array centre
proc res_positions {roles} {
    set count [llength $roles]
    set positions [dict create]
    set index 0
    foreach role $roles {
        dict lappend positions $role [expr {$index - ($count - 1) / 2.0}]
        incr index
    }
    return $positions
}

# ngspice on a deck in a folder of its own; returns the named figures
proc spice_figures {folder deck names} {
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "ngspice gave no $name (exit [expr {$status ? "non-zero" : 0}]): [string range $output end-400 end]"
        }
        dict set figures $name $value
    }
    return $figures
}

# bad input

test res_refuse_unknown_width {
    refused {coign::res_array bad -w 0.5 -segments {R0 4}} {-w 0.50 0.35 0.69 1.41 2.85 5.73}
}
test res_refuse_width_not_a_number {
    refused {coign::res_array bad -w wide -segments {R0 4}} {-w wide}
}
test res_refuse_count_zero {
    refused {coign::res_array bad -w 0.35 -segments {R0 4 R1 0}} {R1 {count 0}}
}
test res_refuse_count_negative {
    refused {coign::res_array bad -w 0.35 -segments {R0 -2}} {R0 {count -2}}
}
test res_refuse_repeated_name {
    refused {coign::res_array bad -w 0.35 -segments {R0 4 R1 2 R0 2}} {R0 twice}
}
test res_refuse_repeated_name_other_case {
    refused {coign::res_array bad -w 0.35 -segments {Ra 4 RA 2}} {RA twice}
}
test res_refuse_no_segments {
    refused {coign::res_array bad -w 0.35 -segments {}} {-segments empty}
}
test res_refuse_segments_not_pairs {
    refused {coign::res_array bad -w 0.35 -segments {R0 4 R1}} {-segments pairs}
}
test res_refuse_bad_resistor_name {
    refused {coign::res_array bad -w 0.35 -segments {R_0 4}} {R_0}
}
test res_refuse_missing_width {
    refused {coign::res_array bad -segments {R0 4}} {-w required}
}
test res_refuse_unknown_device {
    refused {coign::res_array bad -device res_high_po -w 0.35 -segments {R0 4}} {-device res_high_po res_xhigh_po}
}
test res_refuse_short_length {
    refused {coign::res_array bad -w 0.35 -l 0.505 -segments {R0 4}} {-l 0.505 0.51}
}
test res_accept_shortest_length {
    set out [file join $scratch res_short]
    coign::setup -out $out
    coign::res_array short -w 0.35 -l 0.51 -segments {R0 2}
    expect {[file isfile [file join $out short.mag]] && [file isfile [file join $out short.spice]]} "short.mag or short.spice missing"
    expect {[string match "*l=0.51\n*" [read_file [file join $out short.spice]]]} "no l=0.51 in short.spice"
}
test res_refuse_length_off_grid {
    refused {coign::res_array bad -w 0.35 -l 10.002 -segments {R0 4}} {-l 10.002 grid}
}
test res_refuse_dummies_negative {
    refused {coign::res_array bad -w 0.35 -segments {R0 4} -dummies -1} {-dummies -1}
}
test res_refuse_two_single_segments {
    refused {coign::res_array bad -w 0.35 -segments {R0 1 R1 1 R2 3} -interdigitate} {R0 R1 centre}
}
test res_refuse_single_segment_with_even_odd_count {
    refused {coign::res_array bad -w 0.35 -segments {R0 1 R1 3} -interdigitate} {R0 odd 2}
}
test res_refuse_unknown_option {
    refused {coign::res_array bad -w 0.35 -segments {R0 4} -pitch 2} {-pitch}
}

# column order

foreach {name segments} {
    request {R0 4 R1 20 R2 18}
    bg_ua {R0 4 R1a 32 R1b 32 R2 17 RD1 7 RD2 7 RD3 7}
    one_odd {R0 4 R1 8 R2 3}
    single {A 1 B 3 C 5}
    two_odd {A 3 B 3}
    four_odd {A 3 B 3 C 3 D 3}
    five_odd {A 3 B 5 C 7 D 9 E 11}
    lone_pair {A 2}
} {
    test res_order_centred_$name [string map [list SEGMENTS [list $segments]] {
        set roles [coign::res_order SEGMENTS 1]
        set positions [res_positions $roles]
        dict for {resistor count} SEGMENTS {
            set list [dict get $positions $resistor]
            expect {[llength $list] == $count} "$resistor has [llength $list] columns, not $count"
            set sum [tcl::mathop::+ 0 {*}$list]
            expect {abs($sum) < 1e-9} "$resistor's positions sum to $sum: $roles"
        }
        foreach role [dict keys $positions] {
            expect {$role eq "dummy" || [dict exists SEGMENTS $role]} "unknown role $role"
        }
    }]
}
test res_order_request_has_no_filler {
    set roles [coign::res_order {R0 4 R1 20 R2 18} 1]
    expect {[llength $roles] == 42 && "dummy" ni $roles} "$roles"
}
test res_order_bg_ua_filler_in_the_middle {
    set roles [coign::res_order {R0 4 R1a 32 R1b 32 R2 17 RD1 7 RD2 7 RD3 7} 1]
    expect {[llength $roles] == 107} "[llength $roles] columns"
    expect {[lsearch -all $roles dummy] eq {53}} "dummies at [lsearch -all $roles dummy]"
}
test res_order_blocks_keep_the_given_order {
    expect {[coign::res_order {B 2 A 3} 0] eq {B B A A A}} [coign::res_order {B 2 A 3} 0]
}

# The example of doc/coign.md, as drawn
test res_order_doc_example {
    set text [read_file [file join $root doc coign.md]]
    expect {[regexp {coign::res_array ex -w 0\.35 -segments \{R0 4 R1 8 R2 3\} -interdigitate -dummies 1} $text]} \
        "doc/coign.md has no example call"
    set roles [concat dummy [coign::res_order {R0 4 R1 8 R2 3} 1] dummy]
    set line [string map {dummy D} [join $roles { }]]
    expect {[string first "    $line\n" $text] >= 0} "doc/coign.md does not show \"$line\""
}

# extracted devices

foreach {name model length segments dummies} {
    r sky130_fd_pr__res_xhigh_po_0p35 10 {R0 4 R1 20 R2 18} 4
    r_bare sky130_fd_pr__res_xhigh_po_0p35 10 {R0 4 R1 20 R2 18} 0
    r_blocks sky130_fd_pr__res_xhigh_po_0p69 5 {R0 4 R1 8 R2 3} 2
    r_bg sky130_fd_pr__res_xhigh_po_1p41 96 {R0 4 R1a 32 R1b 32 R2 17 RD1 7 RD2 7 RD3 7} 5
    r_wide sky130_fd_pr__res_xhigh_po_2p85 20 {A 2 B 2} 2
    r_short sky130_fd_pr__res_xhigh_po_5p73 0.51 {A 1} 0
} {
    test res_extracted_$name [string map [list NAME $name MODEL $model LENGTH $length DUMMIES $dummies SEGMENTS [list $segments]] {
        set devices 0
        set found 0
        foreach line [split [extract_case NAME] \n] {
            if {![regexp {^X} $line]} {
                continue
            }
            expect {[llength $line] == 6} "can't read \"$line\""
            lassign $line - a b substrate model length
            expect {$model eq "MODEL" && $length eq "l=LENGTH"} "device \"$line\""
            expect {$substrate eq "SUB"} "substrate of \"$line\""
            incr devices
            if {$a eq "SUB" && $b eq "SUB"} {
                incr found
            }
        }
        set total [expr {[tcl::mathop::+ {*}[dict values SEGMENTS]] + DUMMIES}]
        expect {$devices == $total} "$devices devices extracted, $total drawn"
        expect {$found == DUMMIES} "$found dummies extracted, DUMMIES drawn"
    }]
}

# R0 of r from the extracted netlist, in ngspice at tt and 27 C, against the hand value
test res_r0_extracted_against_hand {
    set netlist [extract_case r]
    set deck "* R0 of r, extracted\n.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
    # Magic writes the flat cell at top level, named by its labels
    append deck ".subckt extracted R0_a R0_b R1_a R1_b R2_a R2_b SUB\n" $netlist "\n.ends\n"
    append deck "Xdut r0a 0 0 0 0 0 0 extracted\nVr0 r0a 0 1\n"
    append deck ".control\nset num_threads=1\nop\nlet r0_kohm = -1e-3 / i(vr0)\necho \"r0_kohm = \$&r0_kohm\"\n.endc\n.end\n"
    set simulated [dict get [spice_figures [file join $scratch res_r0] $deck r0_kohm] r0_kohm]
    set hand [expr {4 * [res_hand 0.35 10] / 1000.0}]
    puts "note  R0 of r: [format %.2f $simulated] kOhm simulated from the extraction, [format %.2f $hand] kOhm by hand"
    expect {[within $simulated $hand 5]} "R0 simulated [format %.2f $simulated] kOhm, by hand [format %.2f $hand] kOhm"
}

# the hand value and the 5 % band themselves
test res_hand_segment {
    # 0.35 x 10 um: 2000 * 9.9408 / 0.271152 + 2 * 188.2 / 1.681152
    expect {[within [res_hand 0.35 10] 73546.6 0.01]} "[res_hand 0.35 10]"
    # 1.41 x 96 um, no crowding term: 2000 * 95.9408 / 1.354 + 2 * 188.2 / 2.764
    expect {[within [res_hand 1.41 96] 141850.8 0.01]} "[res_hand 1.41 96]"
}
test res_within_band_edges {
    expect {[within 104.99 100 5] && [within 95.01 100 5]} "inside the band"
    expect {![within 105.01 100 5] && ![within 94.99 100 5]} "outside the band"
}
test res_spice_figures_missing_value_fails {
    set status [catch {spice_figures [file join $scratch res_missing] "* no figure\n.control\nset num_threads=1\necho nothing\n.endc\n.end\n" r0_kohm} message]
    expect {$status == 1 && [string match "*no r0_kohm*" $message]} "$status $message"
}
test res_spice_figures_garbled_value_fails {
    set status [catch {spice_figures [file join $scratch res_garbled] "* garbled\n.control\nset num_threads=1\necho \"r0_kohm = 12k3x\"\n.endc\n.end\n" r0_kohm} message]
    expect {$status == 1 && [string match "*no r0_kohm*" $message]} "$status $message"
}

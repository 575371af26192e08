# coign::cap: bad input, size limits, DRC, extracted devices and c1p against the hand value

# Hand value in farads of a W by L plate in um, from the combined model's
# nominal Ca of 2.0 fF/um2 and dW of 0.15 um
proc cap_hand {w l} {
    return [expr {2.0e-15 * ($w + 0.15) * ($l + 0.15)}]
}

proc cap_close {value reference percent} {
    return [expr {abs($value - $reference) <= $percent / 100.0 * abs($reference)}]
}

# ngspice on a deck in a folder of its own; returns the one named figure
proc cap_spice_figure {folder deck name} {
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set status [catch {exec ngspice -b $path 2>@1} output]
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        error "ngspice gave no $name (exit [expr {$status ? "non-zero" : 0}]): [string range $output end-400 end]"
    }
    return $value
}

# Deck that prints c_pf for 1 V AC at 1 MHz across TOP and BOT of a subcircuit
proc cap_deck {title subcircuit} {
    global env
    set deck "* $title\n.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
    append deck $subcircuit "\nXdut top 0 extracted\nVtop top 0 dc 0 ac 1\n"
    append deck ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
    append deck "let c_pf = abs(i(vtop)) / (2 * pi * 1e6) * 1e12\necho \"c_pf = \$&c_pf\"\n.endc\n.end\n"
    return $deck
}

# Magic's full rules on a written cell, one entry a marker. The cell is
# loaded by its path, because Magic renames a cell to its path on save and
# a load by the bare name would check an empty cell.
proc cap_drc {path} {
    set style [drc list style]
    drc style drc(full)
    load $path -silent
    select top cell
    box grow center 10um
    drc check
    drc catchup
    set markers {}
    foreach {why boxes} [drc listall why] {
        foreach box $boxes {
            lappend markers $why
        }
    }
    drc style $style
    return $markers
}

proc cap_line {path} {
    foreach line [split [read_file $path] \n] {
        if {[string match X* $line]} {
            return $line
        }
    }
    error "no instance in $path"
}

# bad input

test cap_refuse_both_forms {
    refused {coign::cap bad -c 1p -w 10 -l 10} {-c -w}
}
test cap_refuse_c_with_length_only {
    refused {coign::cap bad -c 1p -l 10} {-c -w}
}
test cap_refuse_neither_form {
    refused {coign::cap bad} {-c -w -l}
}
test cap_refuse_width_without_length {
    refused {coign::cap bad -w 10} {-l required}
}
test cap_refuse_length_without_width {
    refused {coign::cap bad -l 10} {-w required}
}
test cap_refuse_c_not_a_number {
    refused {coign::cap bad -c big} {-c big number}
}
test cap_refuse_c_unknown_scale {
    refused {coign::cap bad -c 1q} {-c 1q number}
}
test cap_refuse_c_infinite {
    refused {coign::cap bad -c Inf} {-c Inf number}
}
test cap_refuse_width_not_a_number {
    refused {coign::cap bad -w wide -l 10} {-w wide number}
}
test cap_refuse_length_not_a_number {
    refused {coign::cap bad -w 10 -l NaN} {-l NaN number}
}
test cap_refuse_c_zero {
    refused {coign::cap bad -c 0} {-c 0 zero}
}
test cap_refuse_c_negative {
    refused {coign::cap bad -c -1p} {-c -1p zero}
}
test cap_refuse_width_zero {
    refused {coign::cap bad -w 0 -l 10} {-w 0 zero}
}
test cap_refuse_length_negative {
    refused {coign::cap bad -w 10 -l -5} {-l -5 zero}
}
test cap_refuse_width_off_grid {
    refused {coign::cap bad -w 10.002 -l 10} {-w 10.002 grid}
}
test cap_refuse_unknown_option {
    refused {coign::cap bad -c 1p -m 2} {-m}
}
test cap_refuse_bad_name {
    refused {coign::cap 1c -c 1p} {1c}
}

# size limits: a plate side from 2 to 30 um, so -c from 9.245 fF to 1.818 pF

foreach {name call words} {
    width_below {-w 1.995 -l 10} {-w 1.995 2.00}
    width_above {-w 30.005 -l 10} {-w 30.005 30.00}
    length_below {-w 10 -l 1.995} {-l 1.995 2.00}
    length_above {-w 10 -l 30.005} {-l 30.005 30.00}
    c_below {-c 9.24f} {-c 9.24f 9.245}
    c_above {-c 1.819p} {-c 1.819p 1818}
} {
    test cap_refuse_$name [list refused "coign::cap bad $call" $words]
}

foreach {name call w l} {
    width_low {-w 2 -l 10} 2 10
    width_high {-w 30 -l 10} 30 10
    length_low {-w 10 -l 2} 10 2
    length_high {-w 10 -l 30} 10 30
    c_low {-c 9.25f} 2 2
    c_high {-c 1.818p} 30 30
} {
    test cap_accept_$name [string map [list NAME $name CALL $call W $w L $l] {
        set out [file join $scratch cap_limits]
        coign::setup -out $out
        coign::cap cap_NAME CALL
        set line [cap_line [file join $out cap_NAME.spice]]
        expect {$line eq "XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=W l=L"} "cap_NAME.spice has \"$line\""
        expect {[file isfile [file join $out cap_NAME.mag]]} "no cap_NAME.mag"
    }]
}

# -c in farads or with a SPICE scale, all giving the plate of c1p
foreach {name value} {plain 1e-12 scale 1p unit 1pF femto 1000f} {
    test cap_c_form_$name [string map [list NAME $name VALUE $value] {
        set out [file join $scratch cap_forms]
        coign::setup -out $out
        coign::cap cap_form_NAME -c VALUE
        set line [cap_line [file join $out cap_form_NAME.spice]]
        expect {$line eq "XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21"} "-c VALUE gives \"$line\""
    }]
}

# The side is the grid step nearest the asked value, so the plate misses
# it by at most half a step on each side, about 0.02 % at 1 pF.
test cap_c_sizing_within_grid {
    foreach value {9.25e-15 1e-13 4.7e-13 1e-12 1.8e-12} {
        set side [coign::cap_side $value]
        expect {abs($side / 0.005 - round($side / 0.005)) < 1e-6} "side $side off the grid"
        set step [expr {[cap_hand [expr {$side + 0.0025}] [expr {$side + 0.0025}]] - [cap_hand $side $side]}]
        expect {abs([cap_hand $side $side] - $value) <= $step} "$value F gives a side of $side um"
    }
}

# the hand formula and the kit's model

test cap_hand_from_kit {
    set folder [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    set parameters [read_file [file join $folder parameters_cap_nom.spice]]
    expect {[regexp {sw_cap_mim_ca = \{2e-15\+corner_factor\*0\.0\}} $parameters]} "Ca in parameters_cap_nom.spice is not 2e-15"
    expect {[regexp {sw_cap_mim_dw = \{1\.5e-07\+corner_factor\*0\.0\}} $parameters]} "dW in parameters_cap_nom.spice is not 0.15 um"
    set model [read_file [file join $folder models_capacitors.spice]]
    # the mismatch factor in carea is zero at tt and ss
    foreach term [list "wc = \{w+sw_cap_mim_dw*1e6\}" "lc = \{l+sw_cap_mim_dw*1e6\}" \
            "carea = \{sw_cap_mim_ca*wc*lc*(1+" "c = \{carea\}"] {
        expect {[string first $term $model] >= 0} "models_capacitors.spice has no \"$term\""
    }
}
test cap_hand_values {
    # 2 fF/um2 x 22.36 x 22.36 um and 2 fF/um2 x 10.15 x 20.15 um
    expect {[cap_close [cap_hand 22.21 22.21] 999.94e-15 0.001]} "[cap_hand 22.21 22.21]"
    expect {[cap_close [cap_hand 10 20] 409.045e-15 0.001]} "[cap_hand 10 20]"
}
test cap_close_band_edges {
    expect {[cap_close 104.99 100 5] && [cap_close 95.01 100 5]} "inside the band"
    expect {![cap_close 105.01 100 5] && ![cap_close 94.99 100 5]} "outside the band"
}

# the cases as written

foreach {name w l} {c1p 22.21 22.21 c_wl 10 20} {
    test cap_written_$name [string map [list NAME $name W $w L $l] {
        set line [cap_line [file join $cases NAME.spice]]
        expect {$line eq "XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=W l=L"} "NAME.spice has \"$line\""
        set text [read_file [file join $cases NAME.mag]]
        foreach {key value} {device cap_mim_m3_1 w W l L} {
            expect {[regexp -line "^string coign_$key $value\$" $text]} "NAME.mag does not record coign_$key $value"
        }
        expect {[regexp -line {^string coign_c (\S+)$} $text -> farads]} "NAME.mag records no coign_c"
        expect {[cap_close $farads [cap_hand W L] 0.1]} "coign_c $farads, by hand [cap_hand W L]"
    }]
}

# Magic's full rules on the extreme plates. The planted plate has its
# contact on the plate edge and must fail, so that a check that never ran
# can't pass.
test cap_drc_extreme_plates {
    set out [file join $scratch cap_drc]
    coign::setup -out $out
    foreach {name w l} {min 2 2 max 30 30 tall 2 30 wide 30 2 odd 7.005 3.335} {
        coign::cap cap_drc_$name -w $w -l $l
        set markers [cap_drc [file join $out cap_drc_$name.mag]]
        expect {[llength $markers] == 0} "cap_drc_$name: [lsort -unique $markers]"
    }
}
test cap_drc_planted_error_found {
    set out [file join $scratch cap_drc]
    coign::setup -out $out
    coign::cell_begin test cap_drc_planted {TOP BOT}
    coign::rect mimcap 0 0 2 2
    coign::rect mimcc 0 0.2 0.8 1.8
    coign::rect metal4 0 0.1 0.9 1.9
    coign::rect metal3 -0.2 -0.2 2.2 2.2
    coign::pin TOP metal4 0 0.1 0.9 1.9
    coign::pin BOT metal3 -0.2 -0.2 0 2.2
    coign::cell_end
    set markers [cap_drc [file join $out cap_drc_planted.mag]]
    expect {[lsearch -glob $markers *capm.4*] >= 0} "no capm.4 marker: [lsort -unique $markers]"
}

# extracted devices

foreach {name w l} {c1p 22.21 22.21 c_wl 10 20} {
    test cap_extracted_$name [string map [list NAME $name W $w L $l] {
        set devices {}
        foreach line [split [extract_case NAME] \n] {
            if {[regexp {^X} $line]} {
                lappend devices $line
            }
        }
        expect {[llength $devices] == 1} "[llength $devices] devices extracted: $devices"
        set line [lindex $devices 0]
        lassign $line - top bottom model
        expect {$model eq "sky130_fd_pr__cap_mim_m3_1"} "device \"$line\""
        expect {$top eq "TOP" && $bottom eq "BOT"} "plates of \"$line\""
        set sizes [dict create]
        foreach word [lrange $line 4 end] {
            lassign [split $word =] key value
            dict set sizes $key $value
        }
        expect {[dict exists $sizes w] && [dict exists $sizes l]} "no w and l in \"$line\""
        expect {abs([dict get $sizes w] - W) < 1e-6 && abs([dict get $sizes l] - L) < 1e-6} "sizes of \"$line\", W x L drawn"
    }]
}

# c1p from the extracted netlist, in ngspice at tt and 27 C, against the hand value
test cap_c1p_extracted_against_hand {
    # Magic writes the flat cell at top level, named by its labels
    set subcircuit ".subckt extracted TOP BOT\n[extract_case c1p]\n.ends"
    set simulated [cap_spice_figure [file join $scratch cap_c1p] [cap_deck "c1p, extracted" $subcircuit] c_pf]
    set hand [expr {[cap_hand 22.21 22.21] * 1e12}]
    puts "note  c1p: [format %.2f [expr {$simulated * 1e3}]] fF simulated from the extraction, [format %.2f [expr {$hand * 1e3}]] fF by hand"
    expect {[cap_close $simulated $hand 5]} "c1p simulated [format %.4f $simulated] pF, by hand [format %.4f $hand] pF"
}

# the measurement itself

test cap_measures_a_known_capacitor {
    set subcircuit ".subckt extracted TOP BOT\nC1 TOP BOT 2.5p\n.ends"
    set value [cap_spice_figure [file join $scratch cap_known] [cap_deck "ideal 2.5 pF" $subcircuit] c_pf]
    expect {[cap_close $value 2.5 0.01]} "an ideal 2.5 pF measures $value pF"
}
test cap_spice_figure_missing_value_fails {
    set status [catch {cap_spice_figure [file join $scratch cap_missing] "* no figure\n.control\nset num_threads=1\necho nothing\n.endc\n.end\n" c_pf} message]
    expect {$status == 1 && [string match "*no c_pf*" $message]} "$status $message"
}
test cap_spice_figure_garbled_value_fails {
    set status [catch {cap_spice_figure [file join $scratch cap_garbled] "* garbled\n.control\nset num_threads=1\necho \"c_pf = 1.0p4x\"\n.endc\n.end\n" c_pf} message]
    expect {$status == 1 && [string match "*no c_pf*" $message]} "$status $message"
}

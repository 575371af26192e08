#!/usr/bin/env tclsh
# life check of the bg_ua benches: each deck's own guard lines run in ngspice against ideal sources

set root [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches bg_ua]
set cases [file join $root tests cases life_check]
set scratch [file join $root build life_check]

source [file join $root tests harness.tcl]

# The floor on VREF of doc/bg_ua.md, which every deck must hold
set floor 0.55

proc read_deck {path} {
    if {![file isfile $path]} {
        error "life check: there is no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The guard blocks of a deck in order, each the lines between its markers
proc guard_blocks {path} {
    set blocks {}
    set inside 0
    set number 0
    foreach line [split [read_deck $path] \n] {
        incr number
        set bare [string trim $line]
        if {$bare eq "* life check"} {
            if {$inside} {
                error "life check: [file tail $path] opens a second block at line $number"
            }
            set inside 1
            set block {}
            continue
        }
        if {$bare eq "* end of life check"} {
            if {!$inside} {
                error "life check: [file tail $path] closes a block it did not open at line $number"
            }
            set inside 0
            lappend blocks [join $block \n]
            continue
        }
        if {$inside} {
            lappend block $line
        } elseif {[regexp {v\(vref\) <|idd <} $line]} {
            error "life check: [file tail $path] has a life check outside its markers at line $number"
        }
    }
    if {$inside} {
        error "life check: [file tail $path] leaves its block not closed"
    }
    if {[llength $blocks] == 0} {
        error "life check: [file tail $path] holds no life check"
    }
    return $blocks
}

# A stand-in state of the DUT, live unless told otherwise
proc state {args} {
    set state [dict create vref 0.68 va 0.62 vb 0.62 idd 3.34e-6 low_end 0.68 high_end 0.68 ends_offset 0]
    foreach {name value} $args {
        if {![dict exists $state $name]} {
            error "no state value $name"
        }
        dict set state $name $value
    }
    return $state
}

# Ideal sources in place of bg_ua, with the guard block and an else branch
# that says the deck accepted. The current is split 7 to 3 between the
# supply and the bias outputs (ratios 1 1 2 2 4), so every term of the
# deck's supply sum counts.
proc stand_in_deck {block state} {
    set unit [expr {0.03 * [dict get $state idd]}]
    set lines [list \
        "* life check against ideal sources" \
        ".subckt bg_ua vdd vss vref ib1 ib2 ib3 ib4 ib5" \
        [format "Vout vref vss %.6g" [dict get $state vref]] \
        [format "Va va vss %.6g" [dict get $state va]] \
        [format "Vb vb vss %.6g" [dict get $state vb]] \
        [format "Isupply vdd vss %.6g" [expr {0.7 * [dict get $state idd]}]]]
    foreach output {1 2 3 4 5} ratio {1 1 2 2 4} {
        lappend lines [format "Ib$output ib$output vss %.6g" [expr {$ratio * $unit}]]
    }
    lappend lines ".ends" \
        "Xdut vdd 0 vref ib1 ib2 ib3 ib4 ib5 bg_ua" \
        "Vdd vdd 0 1.8"
    foreach output {1 2 3 4 5} {
        lappend lines "Vib$output ib$output 0 0.9"
    }
    lappend lines ".control" "set num_threads=1" "op" "set t = 27"

    # the static bench's ends of the line sweep, where the block reads them
    if {[string match *low_end* $block]} {
        foreach name {low_end high_end ends_offset} {
            lappend lines [format "let $name = %.6g" [dict get $state $name]]
        }
    }

    lappend lines $block "else" "  echo \"life_check: accepted\"" "end" \
        "echo \"life_check: finished\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

# accepted or refused, from a run of its own; anything else is an error
proc run_guard {name prefix block state} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel [stand_in_deck $block $state]
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} printed]
    cd $here
    set channel [open [file join $folder deck.log] w]
    puts $channel $printed
    close $channel
    if {$failed} {
        error "life check: ngspice failed on $name: $printed"
    }

    # ngspice takes a condition it can't evaluate as false, so its
    # complaints must stop the case before the branch is read
    if {[regexp -nocase -line {^.*(error|warning).*$} $printed complaint]} {
        error "life check: undecided, ngspice said: $complaint"
    }
    if {![regexp -line {^life_check: finished$} $printed]} {
        error "life check: the deck of $name did not finish"
    }
    set accepted [regexp -line {^life_check: accepted$} $printed]
    set refused [regexp -line "^${prefix}: " $printed]
    if {$accepted && !$refused} {
        return accepted
    }
    if {$refused && !$accepted} {
        return refused
    }
    error "life check: undecided on $name (accepted $accepted, refused $refused)"
}

# blocks of each deck
set decks {static {static_tc static_line} startup startup mismatch mismatch noise noise psrr_tran psrr_tran}
set guards [dict create]
foreach {deck names} $decks {
    test ${deck}_blocks {
        set blocks [guard_blocks [file join $benches $deck.sp]]
        expect {[llength $blocks] == [llength $names]} "[llength $blocks] blocks"
        foreach name $names block $blocks {
            dict set guards $name [list $deck $block]
        }
    }
}

# cases of every block: name, outcome and the state that differs from live
set general [list \
    [list live accepted {}] \
    [list pnps_off refused {vref 0.40 va 0.725 vb 0.725 idd 1.75e-6}] \
    [list vref_under refused [list vref [expr {$floor - 0.001}]]] \
    [list vref_over accepted [list vref [expr {$floor + 0.001}]]] \
    [list va_above_vb refused {va 0.6251}] \
    [list vb_above_va refused {vb 0.6251}] \
    [list offset_inside accepted {va 0.6249}] \
    [list idd_under refused {idd 0.99e-6}] \
    [list idd_over accepted {idd 1.01e-6}]]

# and of the static bench's line sweep
set ends [list \
    [list low_end_under refused [list low_end [expr {$floor - 0.001}]]] \
    [list high_end_under refused [list high_end [expr {$floor - 0.001}]]] \
    [list ends_over accepted [list low_end [expr {$floor + 0.001}] high_end [expr {$floor + 0.001}]]] \
    [list ends_offset_over refused {ends_offset 5.1e-3}] \
    [list ends_offset_inside accepted {ends_offset 4.9e-3}]]

foreach {deck names} $decks {
    foreach name $names {
        set checks $general
        if {$name eq "static_line"} {
            lappend checks {*}$ends
        }
        foreach case $checks {
            lassign $case label outcome change
            test ${name}_$label {
                if {![dict exists $guards $name]} {
                    error "no block"
                }
                lassign [dict get $guards $name] bench block
                set got [run_guard ${name}_$label $bench $block [state {*}$change]]
                expect {$got eq $outcome} "$got, $outcome expected"
            }
        }
    }
}

# broken inputs
test no_guard_fails {
    refused {guard_blocks [file join $cases no_guard.sp]} "holds no life check"
}

test unmarked_guard_fails {
    refused {guard_blocks [file join $cases unmarked.sp]} "outside its markers at line 8"
}

test unclosed_guard_fails {
    refused {guard_blocks [file join $cases unclosed.sp]} "not closed"
}

test missing_deck_fails {
    refused {guard_blocks [file join $cases no_such_deck.sp]} "there is no"
}

test garbled_guard_fails {
    refused {run_guard garbled garbled [lindex [guard_blocks [file join $cases garbled.sp]] 0] [state]} "undecided"
}

test wrong_node_fails {
    refused {run_guard wrong_node wrong_node [lindex [guard_blocks [file join $cases wrong_node.sp]] 0] [state]} "undecided"
}

finish

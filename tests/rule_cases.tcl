# Negative cases of the layout rule check, as patched copies of the built cases

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root coign layout_check.tcl]
set from [file join $root build cases]
set to [file join $root build tests rule_cases]

# Copies a built cell under a new name, with the cells it places, and loads the copy
proc case_copy {cell name} {
    global from to
    set text [coign::layout_rules::read_text [file join $from $cell.mag] layout]
    foreach {- child} [regexp -all -inline -line {^use (\S+) } $text] {
        file copy -force [file join $from $child.mag] $to
    }
    file copy -force [file join $from $cell.mag] [file join $to $name.mag]
    load [file join $to $name.mag]
    select top cell
    return [coign::layout_rules::mag_read [file join $to $name.mag]]
}

proc case_box {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
}

# Base regions (nbase) of a pnp array, each as {x1 y1 x2 y2 cx cy}
proc case_units {layout} {
    set units {}
    foreach rect [dict get $layout layers nbase] {
        lassign $rect x1 y1 x2 y2
        lappend units [list $x1 $y1 $x2 $y2 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $units
}

# The unit nearest to a point, by its centre
proc case_nearest {units x y} {
    set best {}
    foreach unit $units {
        set distance [expr {abs([lindex $unit 4] - $x) + abs([lindex $unit 5] - $y)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $unit
            set best_distance $distance
        }
    }
    return $best
}

proc case_inside {rects area} {
    lassign $area x1 y1 x2 y2
    set found {}
    foreach rect $rects {
        lassign $rect a b c d
        if {$a >= $x1 && $c <= $x2 && $b >= $y1 && $d <= $y2} {
            lappend found $rect
        }
    }
    return $found
}

# The planted fault's area, in um, for the test's verdict
proc case_record {name rule x1 y1 x2 y2} {
    global manifest
    set area [lmap value [list $x1 $y1 $x2 $y2] {coign::layout_rules::um [expr {2 * $value}]}]
    puts $manifest [list $name $rule $area]
}

if {[catch {
    file delete -force $to
    file mkdir $to
    set manifest [open [file join $to manifest.txt] w]
    units internal
    snap internal
    addpath $to

    # one dummy of q erased: the middle one of the top row
    set layout [case_copy q q_dummy_missing]
    set units [case_units $layout]
    lassign [coign::layout_rules::bbox [lmap unit $units {lrange $unit 0 3}]] x1 y1 x2 y2
    set unit [case_nearest $units [expr {($x1 + $x2) / 2}] $y2]
    case_box {*}[lrange $unit 0 3]
    erase
    save
    case_record q_dummy_missing dummies {*}[lrange $unit 0 3]

    # The middle dummy of q's bottom row gets its emitter tied to EN. Its
    # emitter pad is cut out of the dummy's metal1 plate and reaches the EN
    # track in the channel above through a via1 and a metal2 stub.
    set layout [case_copy q q_dummy_on_en]
    set units [case_units $layout]
    lassign [coign::layout_rules::bbox [lmap unit $units {lrange $unit 0 3}]] x1 y1 x2 y2
    set unit [case_nearest $units [expr {($x1 + $x2) / 2}] $y1]
    lassign $unit ux1 uy1 ux2 uy2 cx cy
    set middle [case_nearest $units [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    set pitch [expr {[lindex [case_nearest $units $cx [expr {$cy + ($uy2 - $uy1)}]] 5] - $cy}]
    lassign [coign::layout_rules::bbox [case_inside [dict get $layout layers pdiff] [lrange $unit 0 3]]] ex1 ey1 ex2 ey2
    set half [expr {($ex2 - $ex1) / 2}]
    set inner [expr {$half - 20}]
    set outer [expr {$half + 20}]
    case_box [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy - $inner}]
    erase metal1
    case_box [expr {$cx - $outer}] [expr {$cy + $inner}] [expr {$cx + $outer}] [expr {$cy + $outer}]
    erase metal1
    case_box [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx - $inner}] [expr {$cy + $outer}]
    erase metal1
    case_box [expr {$cx + $inner}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy + $outer}]
    erase metal1
    lassign [coign::layout_rules::bbox [case_inside [dict get $layout layers via1] [lrange $middle 0 3]]] vx1 vy1 vx2 vy2
    set via [expr {($vx2 - $vx1) / 2}]
    set track {}
    foreach rect [dict get $layout layers metal2] {
        lassign $rect mx1 my1 mx2 my2
        if {$mx1 <= $cx && $mx2 >= $cx && $my1 > $cy && $my1 < $cy + $pitch
                && ($track eq "" || $my1 < [lindex $track 1])} {
            set track $rect
        }
    }
    if {$track eq ""} {
        error "no EN track above the dummy at $cx $cy"
    }
    set width [expr {([lindex $track 3] - [lindex $track 1]) / 2}]
    case_box [expr {$cx - $via}] [expr {$cy - $via}] [expr {$cx + $via}] [expr {$cy + $via}]
    paint via1
    case_box [expr {$cx - $via - 20}] [expr {$cy - $via - 20}] [expr {$cx + $via + 20}] [expr {$cy + $via + 20}]
    paint metal2
    case_box [expr {$cx - $width}] $cy [expr {$cx + $width}] [lindex $track 3]
    paint metal2
    save
    case_record q_dummy_on_en dummies $ux1 $uy1 $ux2 $uy2

    # q's centre unit: its emitter moved one grid step to the right
    set layout [case_copy q q_centre_moved]
    set units [case_units $layout]
    lassign [coign::layout_rules::bbox [lmap unit $units {lrange $unit 0 3}]] x1 y1 x2 y2
    set unit [case_nearest $units [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    set emitter [coign::layout_rules::bbox [case_inside [dict get $layout layers pdiff] [lrange $unit 0 3]]]
    set contact [coign::layout_rules::bbox [case_inside [dict get $layout layers pdiffc] [lrange $unit 0 3]]]
    case_box {*}$contact
    erase pdiffc
    case_box {*}$emitter
    erase pdiff
    lassign $emitter ex1 ey1 ex2 ey2
    case_box [expr {$ex1 + 1}] $ey1 [expr {$ex2 + 1}] $ey2
    paint pdiff
    lassign $contact px1 py1 px2 py2
    case_box [expr {$px1 + 1}] $py1 [expr {$px2 + 1}] $py2
    paint pdiffc
    save
    case_record q_centre_moved centroid {*}[lrange $unit 0 3]

    # Resistor array r: its segment bodies from left to right, and the
    # heads' span. The two middle columns are R0's.
    foreach {name step} {r_dummy_missing - r_dummy_floating - r_segment_shifted 4 r_segment_nudged 3} {
        set layout [case_copy r $name]
        set bodies [lsort -integer -index 0 [dict get $layout layers xpolyres]]
        lassign [coign::layout_rules::bbox [dict get $layout layers xpolycontact]] - low - high
        switch -- $name {
            r_dummy_missing {
                # the leftmost dummy, heads and all
                lassign [lindex $bodies 0] x1 - x2 -
                set fault [list $x1 $low $x2 $high]
                case_box {*}$fault
                erase
            }
            r_dummy_floating {
                # the rightmost dummy's top head cut off from the frame
                lassign [lindex $bodies end] x1 - x2 -
                set fault [list $x1 $high $x2 [expr {$high + 100}]]
                case_box {*}$fault
                erase metal1
                set fault [list $x1 $low $x2 $high]
            }
            default {
                # one R0 body moved right by some 5 nm steps, so that R0's
                # centroid moves by a quarter of that
                set fault [lindex $bodies [expr {[llength $bodies] / 2}]]
                lassign $fault x1 y1 x2 y2
                case_box {*}$fault
                erase xpolyres
                case_box [expr {$x1 + $step}] $y1 [expr {$x2 + $step}] $y2
                paint xpolyres
            }
        }
        save
        case_record $name [expr {[string match r_dummy* $name] ? "dummies" : "centroid"}] {*}$fault
    }

    # ota_in (ABBAABBA): its fourth gate, a finger of A inside the row,
    # moved right by 4 steps
    set layout [case_copy ota_in ota_gate_shifted]
    set gates [lsort -integer -index 0 [dict get $layout layers pmos]]
    set fault [lindex $gates 3]
    lassign $fault x1 y1 x2 y2
    case_box $x1 $y1 $x2 $y2
    erase pmos
    paint pdiff
    case_box [expr {$x1 + 4}] $y1 [expr {$x2 + 4}] $y2
    paint pmos
    save
    case_record ota_gate_shifted centroid {*}$fault

    # bias: the leftmost dummy gate turned into plain diffusion
    set layout [case_copy bias bias_dummy_missing]
    set gates [lsort -integer -index 0 [dict get $layout layers nmos]]
    set fault [lindex $gates 0]
    case_box {*}$fault
    erase nmos
    paint ndiff
    save
    case_record bias_dummy_missing dummies {*}$fault

    # Rings: the copy's own tap (its ring) and the box of the placed cell
    foreach {cell name type} {guard_q ring_gap ptap guard_q24_ntap ring_side ntap} {
        set layout [case_copy $cell $name]
        set tap [coign::layout_rules::rects_of $layout [dict get $coign::layout_rules::tap_types $type]]
        lassign [coign::layout_rules::bbox $tap] rx1 ry1 rx2 ry2
        lassign [dict get [lindex [dict get $layout uses] 0] area] bx1 by1 bx2 by2
        if {$name eq "ring_gap"} {
            # one grid step cut across the left side, a quarter up, clear of the port label at mid-height
            set y [expr {$by1 + ($by2 - $by1) / 4}]
            set fault [list $rx1 $y $bx1 [expr {$y + 1}]]
        } else {
            # the top side, whole
            set fault [list $rx1 $by2 $rx2 $ry2]
        }
        case_box {*}$fault
        erase
        save
        case_record $name ring {*}$fault
    }
    close $manifest
} message]} {
    puts stderr "rule cases: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

# res_xhigh_po segments and interdigitated resistor arrays

namespace eval coign {
    variable res_spacing [dict create \
        column_gap 0.40 \
        stub 0.40 \
        frame_gap 0.50 \
        track 0.40 \
        track_pitch 0.70 \
        track_clear 0.60 \
        port 0.40 \
        mcon_side 0.09 \
        mcon_end 0.20 \
        via_end 0.30 \
        via_half 0.13 \
    ]

    proc res_array {name args} {
        variable res_widths
        set command coign::res_array

        # options, with the one flag taken out first
        set interdigitate 0
        set pairs {}
        foreach word $args {
            if {$word eq "-interdigitate" && [llength $pairs] % 2 == 0} {
                set interdigitate 1
            } else {
                lappend pairs $word
            }
        }
        set options [parse_options $command $pairs {-device -w -l -segments -dummies} {-w -segments}]
        set options [dict merge {-device res_xhigh_po -l 10 -dummies 0} $options]
        one_of $command -device [dict get $options -device] {res_xhigh_po}
        check_name $command $name

        set width [dict get $options -w]
        if {![string is double -strict $width]} {
            error "$command: -w $width is not a number; allowed: [join [dict keys $res_widths] {, }]"
        }
        set width [format %.2f $width]
        one_of $command -w $width [dict keys $res_widths]

        set length [dict get $options -l]
        set shortest [rule res.length.min]
        if {![string is double -strict $length] || $length < $shortest} {
            error "$command: -l $length is not a length the kit allows; it must be at least $shortest um"
        }
        if {abs([on_grid $length] - $length) > 1e-9} {
            error "$command: -l $length is off the [rule grid] um grid"
        }

        set dummies [dict get $options -dummies]
        if {![string is integer -strict $dummies] || $dummies < 0} {
            error "$command: -dummies $dummies must be a whole number of segments at each end, 0 or more"
        }

        set segments [res_segments $command [dict get $options -segments]]
        set order [res_order $segments $interdigitate]
        set columns [concat [lrepeat $dummies dummy] $order [lrepeat $dummies dummy]]

        set ports {}
        foreach {resistor count} $segments {
            lappend ports ${resistor}_a ${resistor}_b
        }
        lappend ports SUB

        cell_begin $command $name $ports
        if {[catch {res_draw $columns $segments $width $length [dict get $res_widths $width]} message]} {
            abandon
            error $message
        }
        intent pattern [expr {$interdigitate ? "interdigitated" : "blocks"}]
        intent centroid $interdigitate
        intent device [dict get $options -device]
        intent w $width
        intent l [format %g $length]
        intent segments $segments
        intent groups [dict keys $segments]
        intent dummies $dummies
        intent substrate SUB
        return [cell_end]
    }

    # -segments as an ordered dict of name and count
    proc res_segments {command list} {
        if {[llength $list] == 0} {
            error "$command: -segments is empty; give NAME COUNT pairs"
        }
        if {[llength $list] % 2} {
            error "$command: -segments \"$list\" must be NAME COUNT pairs"
        }
        set segments [dict create]
        set seen {}
        foreach {resistor count} $list {
            if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $resistor]} {
                error "$command: resistor name \"$resistor\" can't be used; a name starts with a letter and holds letters and digits only"
            }
            if {[string tolower $resistor] in $seen} {
                error "$command: resistor $resistor is named twice in -segments"
            }
            lappend seen [string tolower $resistor]
            if {![string is integer -strict $count] || $count < 1} {
                error "$command: resistor $resistor has count $count; a count is a whole number of segments, 1 or more"
            }
            dict set segments $resistor $count
        }
        return $segments
    }

    # Column roles from left to right, before the end dummies. Interdigitated
    # columns sit at positions symmetric about the array centre: every pair
    # of a resistor takes +p and -p, and a resistor of odd count takes the
    # centre column or a triple a, b, -(a+b) whose mirror goes to a second
    # odd resistor. An unused position holds a filler dummy.
    proc res_order {segments interdigitate} {
        set command coign::res_array
        if {!$interdigitate} {
            set roles {}
            dict for {resistor count} $segments {
                lappend roles {*}[lrepeat $count $resistor]
            }
            return $roles
        }

        set odd {}
        set single {}
        dict for {resistor count} $segments {
            if {$count % 2} {
                lappend odd $resistor
            }
            if {$count == 1} {
                lappend single $resistor
            }
        }
        if {[llength $single] > 1} {
            error "$command: [join $single { and }] each have one segment, and only one resistor can hold the centre column"
        }
        if {[llength $single] == 1 && [llength $odd] % 2 == 0} {
            error "$command: [lindex $single 0] has one segment and must hold the centre column, so the number of resistors of odd count must be odd; it is [llength $odd]"
        }

        # centre column and the position grid
        set total 0
        dict for {resistor count} $segments {
            incr total $count
        }
        set positions [dict create]
        set used [dict create]
        dict for {resistor count} $segments {
            dict set positions $resistor {}
            dict set used $resistor 0
        }
        set integer [expr {[llength $odd] > 0}]
        set centre {}
        if {[llength $odd] % 2} {
            set centre [expr {[llength $single] ? [lindex $single 0] : [lindex $odd 0]}]
            dict set positions $centre 0
            dict set used $centre 1
        } elseif {$integer} {
            set centre filler
            incr total
        }
        set reach [expr {$integer ? ($total - 1) / 2 : $total / 2}]

        # odd resistors other than the centre one, paired by mirrored triples
        set rest [lsearch -all -inline -not -exact $odd $centre]
        set free {}
        for {set magnitude 1} {$magnitude <= $reach} {incr magnitude} {
            lappend free $magnitude
        }
        foreach {first second} $rest {
            # smallest a and b whose sum is free too, or lies past the reach
            set found {}
            while {![llength $found]} {
                foreach a $free {
                    foreach b $free {
                        if {$b > $a && ($a + $b in $free || $a + $b > $reach)} {
                            set found [list $a $b]
                            break
                        }
                    }
                    if {[llength $found]} {
                        break
                    }
                }
                if {![llength $found]} {
                    incr reach
                    lappend free $reach
                }
            }
            lassign $found a b
            set c [expr {$a + $b}]
            # beyond the reach the grid grows, and the new inner magnitudes
            # are handed out like any other
            while {$reach < $c} {
                incr reach
                lappend free $reach
            }
            set free [lsearch -all -inline -not -exact $free $a]
            set free [lsearch -all -inline -not -exact $free $b]
            set free [lsearch -all -inline -not -exact $free $c]
            dict lappend positions $first $a $b [expr {-$c}]
            dict lappend positions $second [expr {-$a}] [expr {-$b}] $c
            dict incr used $first 3
            dict incr used $second 3
        }

        # pairs from the centre outwards, to the resistor furthest behind
        set wanted [dict create]
        dict for {resistor count} $segments {
            dict set wanted $resistor [expr {($count - [dict get $used $resistor]) / 2}]
        }
        set given [dict map {resistor pairs} $wanted {set pairs 0}]
        foreach magnitude [lsort -integer $free] {
            set best {}
            set behind -1.0
            dict for {resistor pairs} $wanted {
                if {[dict get $given $resistor] >= $pairs} {
                    continue
                }
                set lag [expr {1.0 - double([dict get $given $resistor]) / $pairs}]
                if {$lag > $behind + 1e-12} {
                    set best $resistor
                    set behind $lag
                }
            }
            if {$best eq {}} {
                set best filler
            } else {
                dict incr given $best
            }
            dict lappend positions $best $magnitude [expr {-$magnitude}]
        }
        if {$centre eq "filler"} {
            dict lappend positions filler 0
        }

        # positions to columns; a half step apart when there is no centre
        set placed {}
        dict for {resistor list} $positions {
            foreach position $list {
                set at [expr {$integer ? 2 * $position : ($position > 0 ? 2 * $position - 1 : 2 * $position + 1)}]
                lappend placed [list $at [expr {$resistor eq "filler" ? "dummy" : $resistor}]]
            }
        }
        set roles {}
        foreach entry [lsort -integer -index 0 $placed] {
            lappend roles [lindex $entry 1]
        }
        return $roles
    }

    proc res_draw {columns segments width length model} {
        variable res_spacing
        dict with res_spacing {}
        set head [rule xpc.length]
        set body [expr {$length - [rule xpc.extract]}]
        set pitch [expr {$width + $column_gap}]
        set tap [rule tap.width]
        set top [expr {$body + $head}]
        set bottom [expr {-$head}]

        # chain of each resistor in column order: the link after segment k
        # is on top when k is even, so the chain snakes up and down
        set chain [dict create]
        set index 0
        foreach role $columns {
            dict lappend chain $role $index
            incr index
        }
        set heads [dict create]
        set links {top {} bottom {}}
        set ends {top {} bottom {}}
        dict for {resistor count} $segments {
            set list [dict get $chain $resistor]
            for {set k 0} {$k < $count} {incr k} {
                set column [lindex $list $k]
                set upper [expr {$k % 2 == 0 ? "top" : "bottom"}]
                set lower [expr {$upper eq "top" ? "bottom" : "top"}]
                set from [expr {$k == 0 ? "${resistor}_a" : "${resistor}_n$k"}]
                set to [expr {$k == $count - 1 ? "${resistor}_b" : "${resistor}_n[expr {$k + 1}]"}]
                dict set heads $column $lower $from
                dict set heads $column $upper $to
                element R_${resistor}_$k [list $from $to SUB] $model [list l [format %g $length]]
                if {$k + 1 < $count} {
                    dict lappend links $upper [list $column [lindex $list [expr {$k + 1}]]]
                }
            }
            dict lappend ends bottom [list [lindex $list 0] ${resistor}_a]
            dict lappend ends [expr {$count % 2 ? "top" : "bottom"}] [list [lindex $list end] ${resistor}_b]
        }

        # tracks: links on one side share a row when they do not overlap
        set rows [dict create top 0 bottom 0]
        set row_of [dict create]
        foreach side {top bottom} {
            set taken {}
            foreach link [lsort -integer -index 0 [dict get $links $side]] {
                lassign $link left right
                set row 0
                while {$row < [llength $taken] && [lindex $taken $row] >= $left} {
                    incr row
                }
                if {$row == [llength $taken]} {
                    lappend taken $right
                } else {
                    lset taken $row $right
                }
                dict set row_of $side,$left $row
                dict set row_of $side,$right $row
            }
            dict set rows $side [llength $taken]
        }

        # segments, heads and contacts
        set index 0
        foreach role $columns {
            set x1 [expr {$index * $pitch}]
            set x2 [expr {$x1 + $width}]
            rect uhrpoly $x1 0 $x2 $body
            foreach {y1 y2} [list $bottom 0 $body $top] {
                rect xpc $x1 $y1 $x2 $y2
                contact mcon [expr {$x1 + $mcon_side}] [expr {$y1 + $mcon_end}] \
                    [expr {$x2 - $mcon_side}] [expr {$y2 - $mcon_end}]
                rect metal1 $x1 $y1 $x2 $y2
            }
            if {$role eq "dummy"} {
                element D_$index {SUB SUB SUB} $model [list l [format %g $length]]
            }
            incr index
        }

        # frame of substrate taps, clear of the resistor poly
        set left [expr {-$frame_gap - $tap}]
        set right [expr {($index - 1) * $pitch + $width + $frame_gap + $tap}]
        set low [expr {$bottom - $frame_gap - $tap}]
        set high [expr {$top + $frame_gap + $tap}]
        tap_ring ptap $left $low $right $high

        # dummies strapped to the frame in metal1, at both heads
        set index 0
        foreach role $columns {
            if {$role eq "dummy"} {
                set x1 [expr {$index * $pitch}]
                rect metal1 $x1 $low [expr {$x1 + $width}] $bottom
                rect metal1 $x1 $top [expr {$x1 + $width}] $high
            }
            incr index
        }

        # metal2 stubs from every active head, metal3 links and metal2 ends
        set reach [expr {$stub / 2.0}]
        set half [expr {$track / 2.0}]
        set via2 [expr {[rule via2.size] / 2.0 + 0.04}]
        set first(top) [expr {$top + $track_clear}]
        set first(bottom) [expr {$bottom - $track_clear}]
        set sense(top) 1
        set sense(bottom) -1
        dict for {column sides} $heads {
            set centre [expr {$column * $pitch + $width / 2.0}]
            foreach {side y1 y2} [list bottom $bottom 0 top $body $top] {
                contact via1 [expr {$centre - $via_half}] [expr {$y1 + $via_end}] \
                    [expr {$centre + $via_half}] [expr {$y2 - $via_end}]
                rect metal2 [expr {$centre - $reach}] $y1 [expr {$centre + $reach}] $y2
            }
        }
        foreach side {top bottom} {
            set edge [expr {$side eq "top" ? $top : $bottom}]
            foreach link [dict get $links $side] {
                lassign $link from to
                set row [dict get $row_of $side,$from]
                set near [expr {$first($side) + $sense($side) * $row * $track_pitch}]
                set far [expr {$near + $sense($side) * $track}]
                set middle [expr {($near + $far) / 2.0}]
                foreach column $link {
                    set centre [expr {$column * $pitch + $width / 2.0}]
                    rect metal2 [expr {$centre - $reach}] $edge [expr {$centre + $reach}] \
                        [expr {$far + $sense($side) * 0.05}]
                    contact via2 [expr {$centre - $via2}] [expr {$middle - $via2}] \
                        [expr {$centre + $via2}] [expr {$middle + $via2}]
                }
                rect metal3 [expr {$from * $pitch + $width / 2.0 - $half}] $near \
                    [expr {$to * $pitch + $width / 2.0 + $half}] $far
            }
            set outside [expr {$first($side) + $sense($side) * ([dict get $rows $side] * $track_pitch + $port)}]
            foreach end [dict get $ends $side] {
                lassign $end column port_name
                set centre [expr {$column * $pitch + $width / 2.0}]
                rect metal2 [expr {$centre - $reach}] $edge [expr {$centre + $reach}] $outside
                pin $port_name metal2 [expr {$centre - $reach}] [expr {$outside - $sense($side) * $port}] \
                    [expr {$centre + $reach}] $outside
            }
        }

        pin SUB metal1 $left [expr {$body / 2.0 - $reach}] [expr {$left + $tap}] [expr {$body / 2.0 + $reach}]
    }
}

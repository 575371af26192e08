# pnp_05v5 units and common-centroid arrays

namespace eval coign {
    variable pnp_patterns [dict create \
        centroid3x3 [dict create side 3 ratio 1:8] \
        centroid5x5 [dict create side 5 ratio 1:24] \
    ]

    # Unit geometry as half widths from the unit's centre. Each emitter
    # side has its own contact sizes, because a 0.68 um emitter can only
    # hold one row of cuts.
    variable pnp_geometry [dict create \
        3.40 [dict create emitter 1.70 licon 1.40 li 1.55 mcon 1.40 pad 1.55 via1 0.40] \
        0.68 [dict create emitter 0.34 licon 0.22 li 0.30 mcon 0.22 pad 0.30 via1 0.20] \
    ]

    variable pnp_spacing [dict create \
        emitter_to_base 0.40 \
        well_beyond_base 0.20 \
        channel 1.40 \
        strap 1.00 \
        track 0.50 \
        track_gap 0.30 \
        bus 0.80 \
        bus_gap 1.00 \
    ]

    proc pnp_array {name args} {
        variable pnp_patterns
        variable pnp_sizes
        set command coign::pnp_array

        # options
        set options [parse_options $command $args \
            {-device -ratio -pattern -dummies -size} {-ratio -pattern}]
        set device [dict get [dict merge {-device pnp_05v5} $options] -device]
        one_of $command -device $device {pnp_05v5}
        set pattern [one_of $command -pattern [dict get $options -pattern] [dict keys $pnp_patterns]]
        set dummies [dict get [dict merge {-dummies ring} $options] -dummies]
        one_of $command -dummies $dummies {ring none}
        set size [dict get [dict merge {-size 3.40} $options] -size]
        if {![string is double -strict $size]} {
            error "$command: -size $size is not a number; allowed: [join [dict keys $pnp_sizes] {, }]"
        }
        set size [format %.2f $size]
        one_of $command -size $size [dict keys $pnp_sizes]
        set ratio [dict get $options -ratio]
        set held [dict get $pnp_patterns $pattern ratio]
        if {$ratio ne $held} {
            error "$command: -ratio $ratio can't be held by -pattern $pattern, which holds $held"
        }
        check_name $command $name

        # unit grid
        set matched [dict get $pnp_patterns $pattern side]
        set side [expr {$dummies eq "ring" ? $matched + 2 : $matched}]
        set ring [expr {($side - $matched) / 2}]
        set roles {}
        for {set row 0} {$row < $side} {incr row} {
            set line {}
            for {set column 0} {$column < $side} {incr column} {
                if {$row < $ring || $column < $ring
                        || $row >= $side - $ring || $column >= $side - $ring} {
                    lappend line dummy
                } elseif {$row == $side / 2 && $column == $side / 2} {
                    lappend line E1
                } else {
                    lappend line EN
                }
            }
            lappend roles $line
        }

        cell_begin $command $name {E1 EN B C}
        if {[catch {pnp_draw $name $roles [dict get $pnp_sizes $size] $size} message]} {
            abandon
            error $message
        }
        intent pattern $pattern
        intent ratio $ratio
        intent dummies $dummies
        intent centroid 1
        intent device $device
        intent size $size
        intent groups {E1 EN}
        intent substrate C
        return [cell_end]
    }

    proc pnp_draw {name roles model size} {
        variable pnp_geometry
        variable pnp_spacing
        set unit [dict get $pnp_geometry $size]
        dict with pnp_spacing {}
        set tap [rule tap.width]
        set contact [rule licon.size]

        set emitter [dict get $unit emitter]
        set base_in [expr {$emitter + $emitter_to_base}]
        set base_out [expr {$base_in + $tap}]
        set well [expr {$base_out + $well_beyond_base}]
        set pitch [expr {2 * $well + $channel}]
        set side [llength $roles]
        set half [expr {$side * $pitch / 2.0}]

        # unit centres, with the array centred on the origin
        set centres {}
        for {set row 0} {$row < $side} {incr row} {
            for {set column 0} {$column < $side} {incr column} {
                set x [expr {($column - ($side - 1) / 2.0) * $pitch}]
                set y [expr {(($side - 1) / 2.0 - $row) * $pitch}]
                lappend centres [list $row $column $x $y [lindex $roles $row $column]]
            }
        }

        # collector grid in every channel and around the array
        set strip [expr {$tap / 2.0}]
        set cut [expr {$contact / 2.0}]
        for {set line 0} {$line <= $side} {incr line} {
            set at [expr {($line - $side / 2.0) * $pitch}]
            foreach layer {psubdiff locali} {
                set reach [expr {$half + $strip}]
                rect $layer [expr {$at - $strip}] [expr {-$reach}] [expr {$at + $strip}] $reach
                rect $layer [expr {-$reach}] [expr {$at - $strip}] $reach [expr {$at + $strip}]
            }
        }

        # Contacts stop short of every crossing, where cuts from the two
        # directions would land closer than licon spacing.
        set clear [expr {$strip + 0.10}]
        for {set line 0} {$line <= $side} {incr line} {
            set at [expr {($line - $side / 2.0) * $pitch}]
            for {set span 0} {$span < $side} {incr span} {
                set from [expr {($span - $side / 2.0) * $pitch + $clear}]
                set to [expr {($span + 1 - $side / 2.0) * $pitch - $clear}]
                contact licon.ptap [expr {$at - $cut}] $from [expr {$at + $cut}] $to
                contact licon.ptap $from [expr {$at - $cut}] $to [expr {$at + $cut}]
            }
        }
        ring metal1 [expr {-$half - $strip}] [expr {-$half - $strip}] \
            [expr {$half + $strip}] [expr {$half + $strip}] $tap
        ring mcon [expr {-$half - $cut}] [expr {-$half - $cut}] \
            [expr {$half + $cut}] [expr {$half + $cut}] $contact

        # units
        set count [dict create E1 0 EN 0 dummy 0]
        foreach centre $centres {
            lassign $centre row column x y role
            pnp_unit $x $y $unit $base_in $base_out $well

            if {$role eq "dummy"} {
                set plate [expr {$pitch / 2.0 + $strip}]
                rect metal1 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $plate}] [expr {$y + $plate}]
                set along [expr {$pitch / 2.0 - $base_out}]
                foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
                    set cx [expr {$x + $dx * $pitch / 2.0}]
                    set cy [expr {$y + $dy * $pitch / 2.0}]
                    set lx [expr {$dx == 0 ? $pitch / 2.0 - $along : $cut}]
                    set ly [expr {$dy == 0 ? $pitch / 2.0 - $along : $cut}]
                    contact mcon [expr {$cx - $lx}] [expr {$cy - $ly}] [expr {$cx + $lx}] [expr {$cy + $ly}]
                }
                element d_[dict get $count dummy] {C C C} $model
                dict incr count dummy
                continue
            }

            # base straps to matched neighbours on the right and below
            set reach [expr {$strap / 2.0}]
            if {$column + 1 < $side && [lindex $roles $row [expr {$column + 1}]] ne "dummy"} {
                rect metal1 [expr {$x + $base_in}] [expr {$y - $reach}] \
                    [expr {$x + $pitch - $base_in}] [expr {$y + $reach}]
            }
            if {$row + 1 < $side && [lindex $roles [expr {$row + 1}] $column] ne "dummy"} {
                rect metal1 [expr {$x - $reach}] [expr {$y - $pitch + $base_in}] \
                    [expr {$x + $reach}] [expr {$y - $base_in}]
            }

            # emitter stub up to the E1 track or down to the EN track
            # metal stays 0.1 um beyond every via area, which clears the one-side enclosures
            set via [dict get $unit via1]
            set cover [expr {$via + 0.10}]
            contact via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
            rect metal2 [expr {$x - $cover}] [expr {$y - $cover}] [expr {$x + $cover}] [expr {$y + $cover}]
            set width [expr {$track / 2.0}]
            set gap [expr {$track_gap / 2.0}]
            if {$role eq "E1"} {
                rect metal2 [expr {$x - $width}] $y [expr {$x + $width}] [expr {$y + $pitch / 2.0 - $gap}]
            } else {
                rect metal2 [expr {$x - $width}] [expr {$y - $pitch / 2.0 + $gap}] [expr {$x + $width}] $y
            }
            element [string tolower $role]_[dict get $count $role] [list C B $role] $model
            dict incr count $role
        }

        # emitter tracks along the channels, out to one metal3 bus a group
        set frame [expr {-$half - $strip}]
        set bus_x(E1) [expr {$frame - $bus_gap - $bus}]
        set bus_x(EN) [expr {$bus_x(E1) - $bus_gap - $bus}]
        set low(E1) {}; set high(E1) {}; set low(EN) {}; set high(EN) {}
        for {set row 0} {$row < $side} {incr row} {
            set y [expr {(($side - 1) / 2.0 - $row) * $pitch}]
            foreach group {E1 EN} {
                set right {}
                foreach centre $centres {
                    lassign $centre r c x cy role
                    if {$r == $row && $role eq $group} {
                        set right $x
                    }
                }
                if {$right eq {}} {
                    continue
                }
                if {$group eq "E1"} {
                    set y1 [expr {$y + $pitch / 2.0 - $gap - $track}]
                } else {
                    set y1 [expr {$y - $pitch / 2.0 + $gap}]
                }
                set y2 [expr {$y1 + $track}]
                rect metal2 $bus_x($group) $y1 [expr {$right + $width}] $y2
                contact via2 [expr {$bus_x($group) + 0.15}] [expr {$y1 + 0.10}] \
                    [expr {$bus_x($group) + $bus - 0.15}] [expr {$y2 - 0.10}]
                lappend low($group) $y1
                lappend high($group) $y2
            }
        }
        foreach group {E1 EN} {
            set y1 [tcl::mathfunc::min {*}$low($group)]
            set y2 [tcl::mathfunc::max {*}$high($group)]
            rect metal3 $bus_x($group) $y1 [expr {$bus_x($group) + $bus}] $y2
            pin $group metal3 $bus_x($group) $y1 [expr {$bus_x($group) + $bus}] [expr {$y1 + $track}]
        }

        # base and collector labels
        pin B metal1 [expr {-$base_out}] [expr {-$strip}] [expr {-$base_in}] $strip
        pin C metal1 [expr {-$half - $strip}] [expr {-$strip}] [expr {-$half + $strip}] $strip
    }

    # One unit: emitter, base ring in its n-well, contacts up to metal1
    proc pnp_unit {x y unit base_in base_out well} {
        set cut [expr {[rule licon.size] / 2.0}]
        set middle [expr {($base_in + $base_out) / 2.0}]

        set e [dict get $unit emitter]
        rect pdiff [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
        foreach {layer key} {locali li metal1 pad} {
            set h [dict get $unit $key]
            rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
        set h [dict get $unit licon]
        contact licon.pdiff [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        set h [dict get $unit mcon]
        contact mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]

        rect nbase [expr {$x - $well}] [expr {$y - $well}] [expr {$x + $well}] [expr {$y + $well}]
        foreach layer {nsubdiff locali metal1} {
            ring $layer [expr {$x - $base_out}] [expr {$y - $base_out}] \
                [expr {$x + $base_out}] [expr {$y + $base_out}] [expr {$base_out - $base_in}]
        }
        set outer [expr {$middle + $cut}]
        set inner [expr {$middle - $cut}]
        ring nsubdiffcont [expr {$x - $outer}] [expr {$y - $outer}] \
            [expr {$x + $outer}] [expr {$y + $outer}] [expr {$outer - $inner}]
        ring viali [expr {$x - $outer}] [expr {$y - $outer}] \
            [expr {$x + $outer}] [expr {$y + $outer}] [expr {$outer - $inner}]
    }
}

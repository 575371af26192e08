# MOS fingers in rows with shared diffusion: single devices, pairs and mirrors

namespace eval coign {
    # Gate length and finger width limits are those of the kit's model bins
    variable mos_devices [dict create \
        nfet_01v8 [dict create model sky130_fd_pr__nfet_01v8 gate nfet diffusion ndiff \
            contact licon.ndiff tap ptap well {} lmin 0.15 lmax 20.2 wmin 0.42 wmax 1000] \
        pfet_01v8 [dict create model sky130_fd_pr__pfet_01v8 gate pfet diffusion pdiff \
            contact licon.pdiff tap ntap well nwell lmin 0.15 lmax 20.2 wmin 0.42 wmax 1000] \
        pfet_01v8_lvt [dict create model sky130_fd_pr__pfet_01v8_lvt gate pfetlvt diffusion pdiff \
            contact licon.pdiff tap ntap well nwell lmin 0.35 lmax 20.2 wmin 0.42 wmax 1000] \
    ]

    variable mos_spacing [dict create \
        region 0.40 \
        island_gap 0.40 \
        internal 0.27 \
        poly_end 0.13 \
        pad_top 0.27 \
        pad_bottom 0.60 \
        pad_poly 0.33 \
        strap 0.36 \
        track 0.40 \
        track_pitch 0.80 \
        track_clear 0.45 \
        link_gap 0.80 \
        frame_gap 0.60 \
        well_beyond 0.18 \
    ]

    # Device, finger width, gate length and stack, checked against the models
    proc mos_size {command options width_key} {
        variable mos_devices
        set device [one_of $command -device [dict get $options -device] [dict keys $mos_devices]]
        set spec [dict get $mos_devices $device]
        set stack [dict get $options -stack]
        if {![string is integer -strict $stack] || $stack < 1} {
            error "$command: -stack $stack must be a whole number of gates in series, 1 or more"
        }
        foreach key [list $width_key -l] {
            set value [dict get $options $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "$command: $key $value is not a positive length in um"
            }
        }
        set width [dict get $options $width_key]
        set length [dict get $options -l]
        set gate [expr {$length / double($stack)}]
        if {abs([on_grid $gate] - $gate) > 1e-9} {
            error "$command: -l $length over -stack $stack gives gates of $gate um, off the [rule grid] um grid"
        }
        set gate [on_grid $gate]
        set lmin [dict get $spec lmin]
        set lmax [dict get $spec lmax]
        if {$gate < $lmin - 1e-9 || $gate > $lmax + 1e-9} {
            set text "$command: no $device model has a gate length of $gate um; the models cover $lmin to $lmax um"
            if {$gate > $lmax} {
                append text ", so a longer device needs -stack"
            }
            error $text
        }
        return [list $device $spec $width $gate $stack]
    }

    proc mos_finger_width {command device spec width what} {
        if {abs([on_grid $width] - $width) > 1e-9} {
            error "$command: $what of $width um is off the [rule grid] um grid"
        }
        set wmin [dict get $spec wmin]
        set wmax [dict get $spec wmax]
        if {$width < $wmin - 1e-9 || $width > $wmax + 1e-9} {
            error "$command: no $device model has a finger width of $width um ($what); the models cover $wmin to $wmax um"
        }
        # The tap frame runs beyond the tracks, so the middle of a wider
        # finger would sit more than 15 um from its nearest tap (LU.3).
        set widest [rule mos.finger.max]
        if {$width > $widest + 1e-9} {
            error "$command: a finger of $width um ($what) is wider than the $widest um that keeps its diffusion within 15 um of the tap frame; use more fingers"
        }
        return [on_grid $width]
    }

    proc mos_count {command option value} {
        if {![string is integer -strict $value] || $value < 1} {
            error "$command: $option $value must be a whole number, 1 or more"
        }
        return $value
    }

    # coign::device: one device of F fingers
    proc device {name args} {
        set command coign::device
        set options [parse_options $command $args {-device -w -l -fingers -stack -well} {-device -w -l}]
        set options [dict merge {-fingers 1 -stack 1} $options]
        check_name $command $name
        lassign [mos_size $command $options -w] device spec width gate stack
        set width [mos_finger_width $command $device $spec $width "-w"]
        set fingers [mos_count $command -fingers [dict get $options -fingers]]
        set bulk B
        if {[dict exists $options -well]} {
            if {[dict get $spec well] eq ""} {
                error "$command: -well puts a PMOS in a well of its own; $device sits in the substrate"
            }
            set bulk [dict get $options -well]
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $bulk] || [string toupper $bulk] in {D G S}} {
                error "$command: -well $bulk can't name the well net; it must be a net name other than D, G and S"
            }
        }

        set list {}
        for {set index 0} {$index < $fingers} {incr index} {
            lappend list [dict create name M$index gate G source S drain D]
        }
        cell_begin $command $name [list D G S $bulk]
        if {[catch {mos_draw $list $spec $width $gate $stack $bulk} message]} {
            abandon
            error $message
        }
        intent device $device
        intent w $width
        intent l $gate
        intent stack $stack
        intent fingers $fingers
        mos_bulk_intent $spec $bulk
        return [cell_end]
    }

    # coign::pair: two matched devices with a common source
    proc pair {name args} {
        set command coign::pair
        set options [parse_options $command $args {-device -w -l -fingers -stack -style -dummies} \
            {-device -w -l -fingers -style}]
        set options [dict merge {-stack 1 -dummies 0} $options]
        check_name $command $name
        lassign [mos_size $command $options -w] device spec width gate stack
        set width [mos_finger_width $command $device $spec $width "-w"]
        set fingers [mos_count $command -fingers [dict get $options -fingers]]
        set style [one_of $command -style [dict get $options -style] {abba ab}]
        if {$style eq "abba" && $fingers % 2} {
            error "$command: -style abba needs an even -fingers, got $fingers"
        }
        set dummies [dict get $options -dummies]
        if {![string is integer -strict $dummies] || $dummies < 0} {
            error "$command: -dummies $dummies must be a whole number of fingers at each end, 0 or more"
        }

        set order {}
        if {$style eq "abba"} {
            for {set index 0} {$index < $fingers / 2} {incr index} {
                lappend order A B B A
            }
        } else {
            for {set index 0} {$index < $fingers} {incr index} {
                lappend order A B
            }
        }
        set list [mos_dummies $dummies]
        set count [dict create A 0 B 0]
        foreach side $order {
            lappend list [dict create name M${side}[dict get $count $side] gate G$side source S drain D$side]
            dict incr count $side
        }
        lappend list {*}[mos_dummies $dummies $dummies]

        cell_begin $command $name {DA DB GA GB S B}
        if {[catch {mos_draw $list $spec $width $gate $stack B [expr {$style eq "abba"}]} message]} {
            abandon
            error $message
        }
        intent device $device
        intent w $width
        intent l $gate
        intent stack $stack
        intent fingers $fingers
        intent pattern $style
        intent centroid [expr {$style eq "abba"}]
        intent groups {DA DB}
        intent common {S B}
        intent dummies $dummies
        mos_bulk_intent $spec B
        return [cell_end]
    }

    # coign::mirror: a reference unit and one output a ratio, every unit two
    # half-width fingers placed mirror-symmetric about the row's centre
    proc mirror {name args} {
        set command coign::mirror
        set options [parse_options $command $args {-device -w -l -stack -ratios -dummies} {-device -l -ratios}]
        set options [dict merge {-w 1 -stack 1 -dummies 0} $options]
        check_name $command $name
        lassign [mos_size $command $options -w] device spec width gate stack
        set half [expr {$width / 2.0}]
        set half [mos_finger_width $command $device $spec $half "half of -w $width, the width of each finger"]
        set ratios [dict get $options -ratios]
        if {![llength $ratios]} {
            error "$command: -ratios is empty; give one whole number an output"
        }
        foreach ratio $ratios {
            mos_count $command "ratio" $ratio
        }
        set dummies [dict get $options -dummies]
        if {![string is integer -strict $dummies] || $dummies < 0} {
            error "$command: -dummies $dummies must be a whole number of fingers at each end, 0 or more"
        }

        # units of each device, odd counts at the two ends of the half row
        set counts [dict create REF 1]
        set index 0
        foreach ratio $ratios {
            incr index
            dict set counts OUT$index $ratio
        }
        set odd {}
        set even {}
        dict for {output count} $counts {
            if {$count % 2} {
                lappend odd $output
            } else {
                lappend even [list $output $count]
            }
        }
        set half_row {}
        set ordered [concat [lrange $odd 0 0] [lmap entry [lsort -integer -decreasing -index 1 $even] {lindex $entry 0}] \
            [lrange $odd 1 end]]
        foreach output $ordered {
            lappend half_row {*}[lrepeat [dict get $counts $output] $output]
        }
        set row [concat $half_row [lreverse $half_row]]

        set list [mos_dummies $dummies]
        set used [dict create]
        foreach output $row {
            dict incr used $output
            lappend list [dict create name M${output}_[expr {[dict get $used $output] - 1}] \
                gate REF source S drain $output]
        }
        lappend list {*}[mos_dummies $dummies $dummies]

        set ports [concat REF [lrange [dict keys $counts] 1 end] S B]
        cell_begin $command $name $ports
        if {[catch {mos_draw $list $spec $half $gate $stack B 1} message]} {
            abandon
            error $message
        }
        intent device $device
        intent w $width
        intent l $gate
        intent stack $stack
        intent ratios $ratios
        intent pattern mirrored
        intent centroid 1
        intent groups [lrange $ports 0 end-2]
        intent common {S B}
        intent dummies $dummies
        mos_bulk_intent $spec B
        return [cell_end]
    }

    # An NMOS bulk is the substrate, which a ptap ring joins. A PMOS bulk is
    # its own n-well, which stays a port of its own inside a ring.
    proc mos_bulk_intent {spec bulk} {
        if {[dict get $spec well] eq ""} {
            intent substrate $bulk
        } else {
            intent well $bulk
        }
    }

    proc mos_dummies {count {first 0}} {
        set list {}
        for {set index 0} {$index < $count} {incr index} {
            lappend list [dict create name MD[expr {$first + $index}] gate B source B drain B dummy 1]
        }
        return $list
    }

    # Left and right net of every finger, with a break in the diffusion
    # where a finger shares no net with the one before it
    proc mos_orient {fingers} {
        set oriented {}
        set right {}
        set count [llength $fingers]
        for {set index 0} {$index < $count} {incr index} {
            set finger [lindex $fingers $index]
            set source [dict get $finger source]
            set drain [dict get $finger drain]
            set broken 0
            if {$right eq $source} {
                set left $source
                set other $drain
            } elseif {$right eq $drain} {
                set left $drain
                set other $source
            } else {
                # a new island: face the next finger with the net it shares
                set broken [expr {$index > 0}]
                set left $source
                set other $drain
                if {$index + 1 < $count} {
                    set next [lindex $fingers [expr {$index + 1}]]
                    set nets [list [dict get $next source] [dict get $next drain]]
                    if {$source in $nets && $drain ni $nets} {
                        set left $drain
                        set other $source
                    }
                }
            }
            lappend oriented [dict merge $finger [dict create left $left right $other broken $broken]]
            set right $other
        }
        return $oriented
    }

    # The same for a row that reads the same from both ends, where the
    # right half is drawn as the mirror image of the left, breaks and all,
    # so that every unit's two fingers stand at mirrored places
    proc mos_orient_mirrored {fingers} {
        set count [llength $fingers]
        if {$count % 2} {
            error "coign: a mirrored row needs an even number of fingers, got $count"
        }
        set half [mos_orient [lrange $fingers 0 [expr {$count / 2 - 1}]]]
        set oriented $half
        set last [expr {$count / 2 - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            set partner [lindex $half [expr {$last - $index}]]
            set finger [lindex $fingers [expr {$count / 2 + $index}]]
            foreach key {source drain gate} {
                if {[dict get $finger $key] ne [dict get $partner $key]} {
                    error "coign: finger [dict get $finger name] does not mirror [dict get $partner name]"
                }
            }
            set broken [expr {$index == 0 ? 0 : [dict get [lindex $half [expr {$last - $index + 1}]] broken]}]
            lappend oriented [dict merge $finger [dict create left [dict get $partner right] \
                right [dict get $partner left] broken $broken]]
        }
        return $oriented
    }

    proc mos_draw {fingers spec width gate stack bulk {mirrored 0}} {
        variable mos_spacing
        dict with mos_spacing {}
        set cut [expr {[rule licon.size] / 2.0}]
        set diffusion [dict get $spec diffusion]
        set model [dict get $spec model]
        set pad [expr {max($gate, $pad_poly)}]
        set inner [expr {max($internal, $pad_poly + 0.21 - $gate)}]

        # columns from left to right: contacted regions, gates and islands
        set regions {}
        set gates {}
        set islands {}
        set x 0.0
        set start 0.0
        set previous {}
        set oriented [expr {$mirrored ? [mos_orient_mirrored $fingers] : [mos_orient $fingers]}]
        foreach finger $oriented {
            if {[dict get $finger broken]} {
                lappend islands [list $start $x]
                set x [expr {$x + $island_gap}]
                set start $x
            }
            if {[dict get $finger broken] || $previous eq ""} {
                lappend regions [list [expr {$x + $region / 2.0}] [dict get $finger left]]
                set x [expr {$x + $region}]
            }
            # A dummy's gates in series are each contacted to the bulk
            # between them, so that every terminal of each is on the rail.
            set name [dict get $finger name]
            set dummy [dict exists $finger dummy]
            set nodes [list [dict get $finger left]]
            for {set index 1} {$index < $stack} {incr index} {
                lappend nodes [expr {$dummy ? $bulk : "n_${name}_$index"}]
            }
            lappend nodes [dict get $finger right]
            for {set index 0} {$index < $stack} {incr index} {
                lappend gates [list $x [dict get $finger gate]]
                set a [lindex $nodes $index]
                set b [lindex $nodes [expr {$index + 1}]]
                set suffix [expr {$stack > 1 ? "_$index" : ""}]
                element $name$suffix [list $a [dict get $finger gate] $b $bulk] $model \
                    [list l [format %g $gate] w [format %g $width]]
                set x [expr {$x + $gate}]
                if {$index + 1 < $stack && $dummy} {
                    lappend regions [list [expr {$x + $region / 2.0}] $bulk]
                    set x [expr {$x + $region}]
                } elseif {$index + 1 < $stack} {
                    set x [expr {$x + $inner}]
                }
            }
            lappend regions [list [expr {$x + $region / 2.0}] [dict get $finger right]]
            set x [expr {$x + $region}]
            set previous $finger
        }
        lappend islands [list $start $x]
        set row_right $x

        # diffusion, gates and contacts
        foreach island $islands {
            rect $diffusion {*}[lindex $island 0] 0 [lindex $island 1] $width
        }
        foreach entry $gates {
            set x1 [lindex $entry 0]
            set x2 [expr {$x1 + $gate}]
            set centre [expr {($x1 + $x2) / 2.0}]
            rect [dict get $spec gate] $x1 0 $x2 $width
            rect poly $x1 $width $x2 [expr {$width + $poly_end}]
            rect poly $x1 [expr {-$pad_top}] $x2 0
            rect poly [expr {$centre - $pad / 2.0}] [expr {-$pad_bottom}] [expr {$centre + $pad / 2.0}] [expr {-$pad_top}]
            set middle [expr {-($pad_top + $pad_bottom) / 2.0}]
            contact licon.poly [expr {$centre - $cut}] [expr {$middle - $cut}] [expr {$centre + $cut}] [expr {$middle + $cut}]
            rect locali [expr {$centre - $cut}] [expr {-$pad_bottom}] [expr {$centre + $cut}] [expr {-$pad_top}]
            contact mcon [expr {$centre - $cut}] [expr {$middle - $cut}] [expr {$centre + $cut}] [expr {$middle + $cut}]
            rect metal1 [expr {$centre - $strap / 2.0}] [expr {$middle - $strap / 2.0}] \
                [expr {$centre + $strap / 2.0}] [expr {$middle + $strap / 2.0}]
        }
        set edge [rule licon.diff.enc]
        foreach entry $regions {
            set centre [lindex $entry 0]
            contact [dict get $spec contact] [expr {$centre - $cut}] $edge [expr {$centre + $cut}] [expr {$width - $edge}]
            rect locali [expr {$centre - $cut}] [expr {$edge - 0.08}] [expr {$centre + $cut}] [expr {$width - $edge + 0.08}]
            contact mcon [expr {$centre - $cut}] $edge [expr {$centre + $cut}] [expr {$width - $edge}]
        }

        # tracks: source and drain nets above the row, gate nets below
        set above {}
        foreach entry $regions {
            if {[lindex $entry 1] ni $above} {
                lappend above [lindex $entry 1]
            }
        }
        set below {}
        foreach entry $gates {
            if {[lindex $entry 1] ni $below} {
                lappend below [lindex $entry 1]
            }
        }
        set gate_bottom [expr {-($pad_top + $pad_bottom) / 2.0 - $strap / 2.0}]
        set tracks {}
        set index 0
        foreach net $above {
            set y1 [expr {$width + $track_clear + $index * $track_pitch}]
            dict set tracks top,$net [list $y1 [expr {$y1 + $track}]]
            incr index
        }
        set index 0
        foreach net $below {
            set y2 [expr {$gate_bottom - $track_clear - $index * $track_pitch}]
            dict set tracks bottom,$net [list [expr {$y2 - $track}] $y2]
            incr index
        }
        set top [expr {$width + $track_clear + [llength $above] * $track_pitch}]
        set bottom [expr {$gate_bottom - $track_clear - [llength $below] * $track_pitch + $track_pitch - $track}]

        # frame and, for a PMOS, its well
        set link_x [expr {-$link_gap}]
        set left [expr {$link_x - $track / 2.0 - $frame_gap - [rule tap.width]}]
        set right [expr {$row_right + $frame_gap + [rule tap.width]}]
        set low [expr {$bottom - $frame_gap - [rule tap.width]}]
        set high [expr {$top + $frame_gap + [rule tap.width]}]
        tap_ring [dict get $spec tap] $left $low $right $high
        if {[dict get $spec well] ne ""} {
            rect nwell [expr {$left - $well_beyond}] [expr {$low - $well_beyond}] \
                [expr {$right + $well_beyond}] [expr {$high + $well_beyond}]
        }
        set frame_via [expr {$left + [rule tap.width] / 2.0}]

        # straps and stubs to their tracks, with via1 at the track
        set reach [expr {$strap / 2.0}]
        set via [expr {0.13}]
        foreach entry $regions {
            lassign $entry centre net
            lassign [dict get $tracks top,$net] y1 y2
            rect metal1 [expr {$centre - $reach}] [expr {$edge - 0.09}] [expr {$centre + $reach}] $y2
            contact via1 [expr {$centre - $via}] [expr {$y1 + 0.07}] [expr {$centre + $via}] [expr {$y2 - 0.07}]
        }
        foreach entry $gates {
            lassign $entry x1 net
            set centre [expr {$x1 + $gate / 2.0}]
            lassign [dict get $tracks bottom,$net] y1 y2
            rect metal1 [expr {$centre - $reach}] $y1 [expr {$centre + $reach}] $gate_bottom
            contact via1 [expr {$centre - $via}] [expr {$y1 + 0.07}] [expr {$centre + $via}] [expr {$y2 - 0.07}]
        }

        # Tracks run from the leftmost to the rightmost tap of their net.
        # The bulk net's tracks run on to the frame, and a net with tracks on
        # both sides is joined by a metal3 link at the left.
        set half [expr {$track / 2.0}]
        dict for {key span} $tracks {
            lassign [split $key ,] side net
            lassign $span y1 y2
            set xs {}
            foreach entry [expr {$side eq "top" ? $regions : $gates}] {
                if {[lindex $entry 1] eq $net} {
                    lappend xs [expr {$side eq "top" ? [lindex $entry 0] : [lindex $entry 0] + $gate / 2.0}]
                }
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
            set both [expr {[dict exists $tracks top,$net] && [dict exists $tracks bottom,$net]}]
            if {$net eq $bulk} {
                set x1 $left
                contact via1 [expr {$frame_via - $via}] [expr {$y1 + 0.07}] [expr {$frame_via + $via}] [expr {$y2 - 0.07}]
            } elseif {$both} {
                set x1 [expr {$link_x - $half}]
                contact via2 [expr {$link_x - 0.14}] [expr {($y1 + $y2) / 2.0 - 0.14}] \
                    [expr {$link_x + 0.14}] [expr {($y1 + $y2) / 2.0 + 0.14}]
            }
            rect metal2 $x1 $y1 $x2 $y2
        }
        foreach net $above {
            if {$net ne $bulk && [dict exists $tracks bottom,$net]} {
                set y1 [lindex [dict get $tracks bottom,$net] 0]
                set y2 [lindex [dict get $tracks top,$net] 1]
                rect metal3 [expr {$link_x - $half}] $y1 [expr {$link_x + $half}] $y2
            }
        }

        # ports on their tracks, the bulk on the frame
        variable cell
        foreach port [dict get $cell ports] {
            if {$port eq $bulk} {
                set middle [expr {($low + $high) / 2.0}]
                pin $port metal1 $left [expr {$middle - $half}] [expr {$left + [rule tap.width]}] [expr {$middle + $half}]
                continue
            }
            foreach side {top bottom} {
                if {[dict exists $tracks $side,$port]} {
                    lassign [dict get $tracks $side,$port] y1 y2
                    set xs {}
                    foreach entry [expr {$side eq "top" ? $regions : $gates}] {
                        if {[lindex $entry 1] eq $port} {
                            lappend xs [expr {$side eq "top" ? [lindex $entry 0] : [lindex $entry 0] + $gate / 2.0}]
                        }
                    }
                    set x [tcl::mathfunc::min {*}$xs]
                    pin $port metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
                    break
                }
            }
        }
    }
}

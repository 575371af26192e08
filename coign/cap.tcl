# MIM capacitor between a metal3 bottom plate and a metal4 top plate

namespace eval coign {
    # Plate limits are those of the kit's own cap_mim_m3_1 generator in
    # sky130A.tcl. Ca and dW are the combined model's, which gives
    # C = Ca (W + dW) (L + dW) with the nominal cap parameters at tt and ss.
    variable cap_kit [dict create \
        model sky130_fd_pr__cap_mim_m3_1 \
        side_min 2.00 \
        side_max 30.00 \
        area_farads 2.0e-15 \
        widening 0.15 \
    ]

    variable cap_spacing [dict create \
        contact_inset 0.20 \
        contact_width 0.80 \
        top_beyond_contact 0.10 \
        bottom_beyond_plate 0.20 \
        tab 0.80 \
    ]

    variable cap_scales [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6]

    # Plain decimal numbers only, because string is double takes Inf and NaN too
    variable cap_number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    proc cap {name args} {
        variable cap_kit
        set command coign::cap

        # options
        set options [parse_options $command $args {-c -w -l} {}]
        set sized [expr {[dict exists $options -w] || [dict exists $options -l]}]
        if {[dict exists $options -c] && $sized} {
            error "$command: give either -c or -w with -l, not both"
        }
        if {![dict exists $options -c] && !$sized} {
            error "$command: give -c FARADS, or -w and -l in um"
        }
        check_name $command $name

        set low [dict get $cap_kit side_min]
        set high [dict get $cap_kit side_max]
        if {[dict exists $options -c]} {
            set asked [dict get $options -c]
            set farads [cap_farads $command $asked]
            set smallest [cap_hand $low $low]
            set largest [cap_hand $high $high]
            if {$farads < $smallest * (1 - 1e-9) || $farads > $largest * (1 + 1e-9)} {
                error "$command: -c $asked is [cap_femto $farads] fF, outside the [cap_femto $smallest] to [cap_femto $largest] fF of a square plate from $low to $high um"
            }
            set side [cap_side $farads]
            set width $side
            set length $side
        } else {
            foreach option {-w -l} {
                if {![dict exists $options $option]} {
                    error "$command: $option is required with [expr {$option eq "-w" ? "-l" : "-w"}]"
                }
            }
            set width [cap_length $command -w [dict get $options -w]]
            set length [cap_length $command -l [dict get $options -l]]
        }

        cell_begin $command $name {TOP BOT}
        if {[catch {cap_draw $width $length} message]} {
            abandon
            error $message
        }
        intent device cap_mim_m3_1
        intent w [format %g $width]
        intent l [format %g $length]
        intent c [format %.4g [cap_hand $width $length]]
        return [cell_end]
    }

    # Hand value in farads of a W by L plate in um
    proc cap_hand {width length} {
        variable cap_kit
        dict with cap_kit {}
        return [expr {$area_farads * ($width + $widening) * ($length + $widening)}]
    }

    # Side of the square plate that holds the value, on the grid
    proc cap_side {farads} {
        variable cap_kit
        dict with cap_kit {}
        return [on_grid [expr {sqrt($farads / $area_farads) - $widening}]]
    }

    proc cap_femto {farads} {
        return [format %.4g [expr {$farads * 1e15}]]
    }

    # Farads as a plain number or with a SPICE scale (1e-12, 1p, 1pF, 1000f)
    proc cap_farads {command text} {
        variable cap_scales
        variable cap_number
        if {![regexp -nocase "^($cap_number)(?:(\[fpnu\])f?)?\$" $text -> number scale]} {
            error "$command: -c $text is not a number; give farads as 1e-12 or with a scale as 1p"
        }
        scan $number %g farads
        if {$scale ne ""} {
            set farads [expr {$farads * [dict get $cap_scales [string tolower $scale]]}]
        }
        if {$farads <= 0} {
            error "$command: -c $text must be above zero"
        }
        return $farads
    }

    proc cap_length {command option text} {
        variable cap_kit
        variable cap_number
        set low [dict get $cap_kit side_min]
        set high [dict get $cap_kit side_max]
        if {![regexp "^$cap_number\$" $text]} {
            error "$command: $option $text is not a number; give um from $low to $high"
        }
        # scan, because expr reads a leading zero as octal
        scan $text %g value
        if {$value <= 0} {
            error "$command: $option $text must be above zero; give um from $low to $high"
        }
        if {abs([on_grid $value] - $value) > 1e-9} {
            error "$command: $option $text is off the [rule grid] um grid"
        }
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error "$command: $option $text is outside the $low to $high um that the kit allows"
        }
        return [on_grid $value]
    }

    # Magic keeps the MIM layers out of plane order, so the top plate never
    # shields metal4 from metal3 in extraction, and every um2 of mimcc or
    # metal4 counts as about 84 aF of wiring between the plates on top of
    # the device. We contact the top plate along its right edge only, which
    # keeps that error under 1 % where full coverage would add over 4 %.
    proc cap_draw {width length} {
        variable cap_kit
        variable cap_spacing
        dict with cap_spacing {}

        rect mimcap 0 0 $width $length

        set contact_left [expr {$width - $contact_inset - $contact_width}]
        set top_left [expr {$contact_left - $top_beyond_contact}]
        set top_right [expr {$width - $contact_inset + $top_beyond_contact}]
        set top_low [expr {$contact_inset - $top_beyond_contact}]
        set top_high [expr {$length - $contact_inset + $top_beyond_contact}]
        rect mimcc $contact_left $contact_inset [expr {$width - $contact_inset}] [expr {$length - $contact_inset}]
        rect metal4 $top_left $top_low $top_right $top_high

        # bottom plate, with a tab on the left for BOT
        set left [expr {-$bottom_beyond_plate - $tab}]
        rect metal3 $left -$bottom_beyond_plate \
            [expr {$width + $bottom_beyond_plate}] [expr {$length + $bottom_beyond_plate}]

        pin TOP metal4 $top_left $top_low $top_right $top_high
        pin BOT metal3 $left 0 -$bottom_beyond_plate $length

        element C0 {TOP BOT} [dict get $cap_kit model] \
            [list w [format %g $width] l [format %g $length]]
    }
}

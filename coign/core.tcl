# Cells, paint, contacts, ports and intent

namespace eval coign {
    variable out [pwd]
    variable cell {}

    # Contact types by the name the generators use
    variable contact_types [dict create \
        licon.pdiff pdiffc \
        licon.ndiff ndiffc \
        licon.ptap  psubdiffcont \
        licon.ntap  nsubdiffcont \
        licon.poly  polycont \
        mcon        viali \
        via1        via1 \
        via2        via2 \
        via3        via3 \
    ]

    proc setup {args} {
        variable out
        variable rules
        set options [parse_options coign::setup $args {-out -kit} {}]
        if {[dict exists $options -kit]} {
            set kit [dict get $options -kit]
            if {$kit ne [dict get $rules kit]} {
                error "coign::setup: -kit $kit is not a kit that coign draws for; allowed: [dict get $rules kit]"
            }
        }
        if {[dict exists $options -out]} {
            set out [file normalize [dict get $options -out]]
        }
        file mkdir $out

        # Magic saves a cell on the lambda grid unless it snaps to internal
        # units, and a 5 nm coordinate would come back at twice its size.
        units internal
        snap internal
        return $out
    }

    # Options come as -name value pairs. Every name must be known and every
    # required one present, otherwise nothing is drawn.
    proc parse_options {command arguments known required} {
        if {[llength $arguments] % 2} {
            error "$command: options come in -name value pairs, got \"$arguments\""
        }
        set options [dict create]
        foreach {name value} $arguments {
            if {$name ni $known} {
                error "$command: unknown option $name; allowed: [join $known {, }]"
            }
            dict set options $name $value
        }
        foreach name $required {
            if {![dict exists $options $name]} {
                error "$command: $name is required"
            }
        }
        return $options
    }

    proc one_of {command option value allowed} {
        if {$value ni $allowed} {
            error "$command: $option $value is not allowed; allowed: [join $allowed {, }]"
        }
        return $value
    }

    proc check_name {command name} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$command: cell name \"$name\" can't be used; a name starts with a letter and holds letters, digits and _ only"
        }
        return $name
    }

    # Grid

    proc on_grid {value} {
        set grid [rule grid]
        return [expr {round($value / $grid) * $grid}]
    }

    proc internal {value} {
        return [expr {round([on_grid $value] / [rule grid])}]
    }

    proc setbox {x1 y1 x2 y2} {
        box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
            [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    }

    # Cell begin and end

    proc cell_begin {command name ports} {
        variable cell
        check_name $command $name
        if {[dict size $cell]} {
            error "$command: cell [dict get $cell name] is still open"
        }
        if {$name in [cellname list allcells]} {
            cellname delete $name
        }
        cellname create $name
        load $name -silent
        set cell [dict create name $name command $command ports $ports labelled {} lines {} intent {}]
        return $name
    }

    # Writes NAME.mag and NAME.spice together. The .spice goes to a scratch
    # name first, so that a failed save leaves neither file behind.
    proc cell_end {} {
        variable cell
        variable out
        set name [dict get $cell name]
        set command [dict get $cell command]
        foreach port [dict get $cell ports] {
            if {$port ni [dict get $cell labelled]} {
                abandon
                error "$command: port $port of $name has no label"
            }
        }
        foreach {key value} [dict get $cell intent] {
            property $key $value
        }
        set mag [file join $out $name.mag]
        set spice [file join $out $name.spice]
        set scratch $spice.part
        foreach path [list $mag $spice] {
            if {[file exists $path] && ![file isfile $path]} {
                set cell {}
                error "$command: $path is in the way and is not a file"
            }
        }
        file delete $mag $spice
        try {
            set channel [open $scratch w]
            puts -nonewline $channel [spice_text $name [dict get $cell ports] [dict get $cell lines]]
            close $channel
            select top cell
            save [file join $out $name]
            if {![file isfile $mag]} {
                error "$command: Magic did not write $mag"
            }
            file rename -force $scratch $spice
        } on error {message} {
            file delete -force $scratch $mag $spice
            set cell {}
            error $message
        }
        set cell {}
        return [list $mag $spice]
    }

    # LEF abstract of a written cell, from Magic's own lef write
    proc lef {name} {
        variable out
        check_name coign::lef $name
        set mag [file join $out $name.mag]
        if {![file exists $mag]} {
            error "coign::lef: there is no $mag"
        }
        if {$name in [cellname list allcells]} {
            load $name -silent
        } else {
            load $mag -silent
        }
        select top cell
        # Magic's lef write fails with an empty error when called from inside
        # the coign namespace, so it runs at global level.
        uplevel #0 [list lef write [file join $out $name.lef]]
        if {![file exists [file join $out $name.lef]]} {
            error "coign::lef: Magic did not write $name.lef"
        }
        return [file join $out $name.lef]
    }

    proc abandon {} {
        variable cell
        set cell {}
    }

    # Paint

    proc rect {layer x1 y1 x2 y2} {
        setbox $x1 $y1 $x2 $y2
        paint $layer
    }

    proc ring {layer x1 y1 x2 y2 width} {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
        rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
        rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
    }

    # Closed tap ring of one tap width inside the box, with contacts up to
    # metal1 along the whole loop. The licon cuts of each side stop short
    # of the corners, where cuts of two sides would land closer than licon
    # spacing.
    proc tap_ring {type x1 y1 x2 y2} {
        set tap [rule tap.width]
        set diffusion [dict get {ptap psubdiff ntap nsubdiff} $type]
        foreach layer [list $diffusion locali metal1] {
            ring $layer $x1 $y1 $x2 $y2 $tap
        }
        set strip [expr {$tap / 2.0}]
        set cut [expr {[rule licon.size] / 2.0}]
        set clear [expr {$strip + 0.10}]
        set left [expr {$x1 + $strip}]
        set right [expr {$x2 - $strip}]
        set bottom [expr {$y1 + $strip}]
        set top [expr {$y2 - $strip}]
        foreach at [list $bottom $top] {
            contact licon.$type [expr {$left + $clear}] [expr {$at - $cut}] [expr {$right - $clear}] [expr {$at + $cut}]
        }
        foreach at [list $left $right] {
            contact licon.$type [expr {$at - $cut}] [expr {$bottom + $clear}] [expr {$at + $cut}] [expr {$top - $clear}]
        }
        ring mcon [expr {$left - $cut}] [expr {$bottom - $cut}] \
            [expr {$right + $cut}] [expr {$top + $cut}] [rule licon.size]
    }

    # A contact is painted as an area, and Magic lays the cuts when it
    # writes GDS. The area must already hold the enclosures of the cut.
    proc contact {kind x1 y1 x2 y2} {
        variable contact_types
        if {![dict exists $contact_types $kind]} {
            error "coign: no contact named $kind; allowed: [join [dict keys $contact_types] {, }]"
        }
        rect [dict get $contact_types $kind] $x1 $y1 $x2 $y2
    }

    # Port label on metal, numbered by its place in the .subckt line
    proc pin {name layer x1 y1 x2 y2} {
        variable cell
        set index [lsearch -exact [dict get $cell ports] $name]
        if {$index < 0} {
            error "[dict get $cell command]: $name is not a port of [dict get $cell name]"
        }
        setbox $x1 $y1 $x2 $y2
        label $name c $layer
        port make [expr {$index + 1}]
        dict lappend cell labelled $name
    }

    # Intent is read back by the layout rule check, never by the generators
    proc intent {key value} {
        variable cell
        dict set cell intent coign_$key $value
    }

    proc instance {line} {
        variable cell
        dict lappend cell lines $line
    }
}

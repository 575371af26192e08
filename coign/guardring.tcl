# Tap rings around placed cells

namespace eval coign {
    proc guardring {args} {
        variable out
        variable cell
        set command coign::guardring

        # options
        set options [parse_options $command $args {-around -type -name -net} {-around -type}]
        set type [one_of $command -type [dict get $options -type] {ptap ntap}]
        set around [dict get $options -around]
        if {![llength $around]} {
            error "$command: -around is empty; name the placed cells that the ring goes around"
        }
        foreach child $around {
            check_name $command $child
            if {[llength [lsearch -all -exact $around $child]] > 1} {
                error "$command: -around names $child twice"
            }
            if {![file isfile [file join $out $child.mag]] || ![file isfile [file join $out $child.spice]]} {
                error "$command: $child is not placed: there is no $child.mag and $child.spice in $out"
            }
        }
        set defaults [dict create -net [dict get {ptap VSS ntap VDD} $type] -name guard_[join $around _]]
        set options [dict merge $defaults $options]
        set name [check_name $command [dict get $options -name]]
        set net [check_name $command [dict get $options -net]]
        if {$name in $around} {
            error "$command: -name $name is one of the cells that the ring goes around"
        }
        guardring_may_write $command $name $around

        # Every substrate port is one node. A ptap ring is that node, and
        # inside an ntap ring it becomes the port VSS of the new cell.
        set substrate [dict get {ptap {} ntap VSS} $type]
        if {$substrate eq $net} {
            error "$command: -net $net is the substrate port of an ntap ring cell; give the ring another net"
        }
        set children {}
        set ports [list $net]
        if {$substrate ne {}} {
            lappend ports $substrate
        }
        foreach child $around {
            set info [guardring_read $command $child]
            set nodes {}
            foreach port [dict get $info ports] {
                if {$port eq [dict get $info substrate]} {
                    lappend nodes [expr {$type eq "ptap" ? $net : $substrate}]
                    continue
                }
                set node ${child}_$port
                if {$node eq $net} {
                    error "$command: -net $net is also the name that port $port of $child takes in $name"
                }
                if {$node in $ports} {
                    error "$command: port $port of $child would be relabelled $node, which is already a port of $name"
                }
                lappend ports $node
                lappend nodes $node
            }
            dict set info nodes $nodes
            dict set children $child $info
        }

        # every child must load before the parent is begun
        foreach child $around {
            if {$child ni [cellname list allcells]} {
                load [file join $out $child.mag] -silent
            } else {
                load $child -silent
            }
            select top cell
            dict set children $child bbox [box values]
        }

        cell_begin $command $name $ports
        if {[catch {guardring_draw $children $type $net} message]} {
            abandon
            error $message
        }
        set prelude {}
        dict for {child info} $children {
            append prelude [dict get $info text]
            instance "X$child [join [dict get $info nodes]] $child"
        }
        dict set cell prelude $prelude
        intent kind guardring
        intent rings [list [dict create type $type net $net around $around]]
        return [cell_end]
    }

    # Ports, port pins and the recorded substrate of a written child
    proc guardring_read {command child} {
        variable out
        set text [read_text [file join $out $child.spice]]
        if {![regexp -line "^\\.subckt $child (.*)\$" $text -> ports]} {
            error "$command: $child.spice has no .subckt line for $child"
        }
        set mag [read_text [file join $out $child.mag]]
        set pins {}
        foreach {- layer x1 y1 x2 y2 label} [regexp -all -inline \
                {(?:rlabel|flabel) (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) [^\n]* (\S+)\nport \d+} $mag] {
            dict set pins $label [list $layer $x1 $y1 $x2 $y2]
        }
        foreach port $ports {
            if {![dict exists $pins $port]} {
                error "$command: port $port of $child has no labelled pin in $child.mag"
            }
        }
        # A cell whose only body is an n-well of its own (coign_well, a PMOS
        # cell) has no substrate port to join.
        if {![regexp -line {^string coign_substrate (\S+)$} $mag -> substrate] || $substrate ni $ports} {
            if {![regexp -line {^string coign_well (\S+)$} $mag -> well] || $well ni $ports} {
                error "$command: $child records no substrate port (coign_substrate) and no well port of its own (coign_well), so its substrate can't be joined to the ring cell's"
            }
            set substrate {}
        }
        return [dict create ports $ports pins $pins substrate $substrate text $text]
    }

    # A ring cell may replace only a ring cell around the same cells
    proc guardring_may_write {command name around} {
        variable out
        set mag [file join $out $name.mag]
        if {![file exists $mag]} {
            return
        }
        set text [read_text $mag]
        if {[regexp -line {^string coign_rings (.*)$} $text -> rings]
                && [catch {lmap ring $rings {dict get $ring around}} held] == 0
                && $held eq [list $around]} {
            return
        }
        error "$command: $name.mag in $out is not a ring cell around [join $around {, }]; give the ring another -name"
    }

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc guardring_draw {children type net} {
        set grid [rule grid]
        set tap [rule tap.width]

        # Rings and children keep the widest spacing that can apply at a
        # bounding box edge, and a ring well is widened to its minimum width.
        set cell_gap [expr {max([rule nwell.space], [rule met3.space])}]
        set ptap_gap [expr {max([rule diff.tap.space], [rule nwell.ptap.space], [rule li.space],
            [rule met1.space.wide], [rule polyres.diff.space])}]
        set well_gap [rule nwell.space]
        set well_beyond_tap [on_grid [expr {max([rule nwell.tap.enc], ([rule nwell.width] - $tap) / 2.0)}]]

        # children in a row, each placed with its own name
        set x 0
        set bounds {}
        set labelled {}
        dict for {child info} $children {
            lassign [dict get $info bbox] cx1 cy1 cx2 cy2
            box values $x 0 $x 0
            getcell $child
            identify $child
            set dx [expr {$x - $cx1}]
            set dy [expr {-$cy1}]
            lappend bounds [list $x 0 [expr {$x + $cx2 - $cx1}] [expr {$cy2 - $cy1}]]

            # Child ports are labelled again in the parent on a patch of the
            # pin's metal. The substrate node takes one label at most.
            foreach port [dict get $info ports] node [dict get $info nodes] {
                if {$node eq $net || $node in $labelled} {
                    continue
                }
                lappend labelled $node
                lassign [dict get $info pins $port] layer px1 py1 px2 py2
                set px1 [expr {($px1 + $dx) * $grid}]
                set py1 [expr {($py1 + $dy) * $grid}]
                set px2 [expr {($px2 + $dx) * $grid}]
                set py2 [expr {($py2 + $dy) * $grid}]
                rect $layer $px1 $py1 $px2 $py2
                pin $node $layer $px1 $py1 $px2 $py2
            }
            set x [expr {$x + $cx2 - $cx1 + [internal $cell_gap]}]
        }
        set x1 [expr {[tcl::mathfunc::min {*}[lmap b $bounds {lindex $b 0}]] * $grid}]
        set y1 [expr {[tcl::mathfunc::min {*}[lmap b $bounds {lindex $b 1}]] * $grid}]
        set x2 [expr {[tcl::mathfunc::max {*}[lmap b $bounds {lindex $b 2}]] * $grid}]
        set y2 [expr {[tcl::mathfunc::max {*}[lmap b $bounds {lindex $b 3}]] * $grid}]

        # An ntap ring sits in its own well, which keeps well spacing from
        # any well of the children.
        if {$type eq "ptap"} {
            set gap $ptap_gap
        } else {
            set gap [expr {$well_gap + $well_beyond_tap}]
            set inner [expr {$well_gap}]
            set outer [expr {$gap + $tap + $well_beyond_tap}]
            ring nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] \
                [expr {$x2 + $outer}] [expr {$y2 + $outer}] [expr {$outer - $inner}]
        }
        set rx1 [expr {$x1 - $gap - $tap}]
        set ry1 [expr {$y1 - $gap - $tap}]
        set rx2 [expr {$x2 + $gap + $tap}]
        set ry2 [expr {$y2 + $gap + $tap}]
        tap_ring $type $rx1 $ry1 $rx2 $ry2

        set strip [expr {$tap / 2.0}]
        set middle [expr {($ry1 + $ry2) / 2.0}]
        pin $net metal1 $rx1 [expr {$middle - $strip}] [expr {$rx1 + $tap}] [expr {$middle + $strip}]
    }
}

# Layout rule check: guard rings, dummies and common centroid, judged as drawn

namespace eval coign {
    # Run from plain tclsh, the check finds its own root and out folder
    variable root
    if {![info exists root]} {
        set root [file dirname [file dirname [file normalize [info script]]]]
    }
    variable out
    if {![info exists out]} {
        set out [pwd]
    }

    proc layout_check {cell args} {
        variable out
        variable root
        set command coign::layout_check
        if {[llength $args] % 2} {
            error "$command: options come in -name value pairs, got \"$args\""
        }
        set options [dict create -folder $out -scratch {}]
        foreach {name value} $args {
            if {$name ni {-folder -scratch}} {
                error "$command: unknown option $name; allowed: -folder, -scratch"
            }
            dict set options $name $value
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
            error "$command: cell name \"$cell\" can't be used"
        }
        set folder [file normalize [dict get $options -folder]]
        set scratch [dict get $options -scratch]
        if {$scratch eq ""} {
            set scratch [file join $root build layout_check $cell]
        }
        set scratch [file normalize $scratch]

        # intent and placed instances from the cell as written
        set mag [file join $folder $cell.mag]
        if {![file isfile $mag]} {
            error "$command: there is no $mag"
        }
        set layout [layout_rules::mag_read $mag]
        set intent [layout_rules::intent_read [dict get $layout properties]]

        # geometry and devices of the flattened cell
        lassign [layout_rules::flatten_and_extract $cell $folder $scratch] flat_mag flat_ext
        set geometry [layout_rules::mag_read $flat_mag]
        if {[llength [dict get $geometry uses]]} {
            error "$command: the flattened $cell still places [llength [dict get $geometry uses]] instances"
        }
        set extracted [layout_rules::ext_read $flat_ext]

        set items {}
        if {[dict get $intent device] in {nfet_01v8 pfet_01v8 pfet_01v8_lvt}} {
            set devices [layout_rules::mos_classify $extracted $geometry [dict get $intent groups] [dict get $intent common]]
            if {[dict exists $intent dummies]} {
                lappend items {*}[layout_rules::res_dummy_items $cell $intent $devices gate [dict get $intent stack]]
            }
            if {[dict get $intent centroid]} {
                lappend items {*}[layout_rules::centroid_items $cell [dict get $intent groups] $devices]
            }
        } elseif {[dict get $intent device] eq "res_xhigh_po"} {
            set devices [layout_rules::res_classify $extracted $geometry [dict get $intent groups]]
            if {[dict exists $intent dummies]} {
                lappend items {*}[layout_rules::res_dummy_items $cell $intent $devices]
            }
            if {[dict get $intent centroid]} {
                lappend items {*}[layout_rules::centroid_items $cell [dict get $intent groups] $devices]
            }
        } elseif {[dict exists $intent dummies] || [dict get $intent centroid]} {
            set devices [layout_rules::devices_classify $extracted $geometry [dict get $intent groups]]
            if {[dict exists $intent dummies]} {
                lappend items {*}[layout_rules::dummy_items $cell $intent $devices]
            }
            if {[dict get $intent centroid]} {
                lappend items {*}[layout_rules::centroid_items $cell [dict get $intent groups] $devices]
            }
        }
        foreach ring [dict get $intent rings] {
            lappend items [layout_rules::ring_item $cell $ring $layout $geometry]
        }
        if {![llength $items]} {
            lappend items [layout_rules::item intent $cell pass {} \
                "$cell records no coign_dummies, coign_centroid or coign_rings, so no rule applies"]
        }

        set status pass
        foreach item $items {
            if {[dict get $item status] ne "pass"} {
                set status fail
            }
        }
        return [dict create status $status items $items]
    }
}

namespace eval coign::layout_rules {
    variable tap_types [dict create ptap {psubdiff psubdiffcont} ntap {nsubdiff nsubdiffcont}]
    variable emitter_types {pdiff pdiffc}
    variable base_types {nbase}
    variable res_body_types {xpolyres}
    variable mos_gate_types {nmos pmos pmoslvt}

    # Internal units of the .ext, in the scale line's third field
    variable ext_length_scale 500000

    proc item {rule cell status place text} {
        return [dict create rule $rule cell $cell status $status place $place text $text]
    }

    # Coordinates are kept doubled, so that every centre and midpoint is
    # an integer. One doubled unit is 2.5 nm.
    proc um {doubled} {
        set tenths [expr {abs($doubled) * 25}]
        set text [format %d.%04d [expr {$tenths / 10000}] [expr {$tenths % 10000}]]
        set text [string trimright [string trimright $text 0] .]
        if {$doubled < 0} {
            set text -$text
        }
        return $text
    }

    proc place {x2 y2} {
        return [list [um $x2] [um $y2]]
    }

    proc read_text {path what} {
        if {![file isfile $path]} {
            error "layout check: there is no $what $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # Magic layout

    proc mag_read {path} {
        return [mag_parse [read_text $path layout] $path]
    }

    # Returns tech, layers (type -> rects), uses and properties, with every
    # coordinate in 5 nm internal units
    proc mag_parse {text name} {
        set tech {}
        set magscale {1 1}
        set section {}
        set ended 0
        set layers [dict create]
        set uses {}
        set use {}
        set properties [dict create]
        set number 0
        set lines [split $text \n]
        if {[lindex $lines 0] ne "magic"} {
            error "layout check: $name does not begin with a magic line"
        }
        foreach line $lines {
            incr number
            set line [string trimright $line]
            if {$line eq ""} {
                continue
            }
            if {$ended} {
                error "layout check: line $number of $name follows << end >>: $line"
            }
            if {$line eq "magic" && $number == 1} {
                continue
            } elseif {[regexp {^tech (\S+)$} $line -> tech]} {
            } elseif {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
                set magscale [list $a $b]
            } elseif {[regexp {^timestamp -?\d+$} $line]} {
            } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
                if {$section eq "end"} {
                    set ended 1
                }
                set use {}
            } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]
                    && $section ni {{} labels properties}} {
                dict lappend layers $section [list $x1 $y1 $x2 $y2]
            } elseif {[regexp {^[rf]?label \S+ } $line] && $section eq "labels"} {
            } elseif {[regexp {^port \d+( .*)?$} $line] && $section eq "labels"} {
            } elseif {[regexp {^string (\S+)(?: (.*))?$} $line -> key value] && $section eq "properties"} {
                dict set properties $key $value
            } elseif {[regexp {^use (\S+) +(\S+)(?: +(\S+))?$} $line -> child id]} {
                set use [llength $uses]
                lappend uses [dict create cell $child id $id transform {} box {}]
            } elseif {$use ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
                lset uses $use [dict replace [lindex $uses $use] transform [list $a $b $c $d $e $f]]
            } elseif {$use ne "" && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                lset uses $use [dict replace [lindex $uses $use] box [list $x1 $y1 $x2 $y2]]
            } else {
                error "layout check: can't read line $number of $name: $line"
            }
        }
        if {!$ended} {
            error "layout check: $name has no << end >> line"
        }
        if {$tech ne "sky130A"} {
            error "layout check: $name is drawn for tech \"$tech\", not sky130A"
        }

        # A file without magscale is in lambda, which is two internal units
        lassign $magscale a b
        if {$b == 0 || (2 * $a) % $b} {
            error "layout check: $name has magscale $a $b, which is not a whole number of 5 nm units"
        }
        set factor [expr {2 * $a / $b}]
        if {$factor != 1} {
            dict for {type rects} $layers {
                set scaled {}
                foreach rect $rects {
                    lappend scaled [lmap value $rect {expr {$value * $factor}}]
                }
                dict set layers $type $scaled
            }
        }
        set placed {}
        foreach entry $uses {
            if {[llength [dict get $entry transform]] != 6 || [llength [dict get $entry box]] != 4} {
                error "layout check: instance [dict get $entry id] in $name has no transform or box"
            }
            lassign [dict get $entry transform] a b c d e f
            set box [lmap value [dict get $entry box] {expr {$value * $factor}}]
            dict set entry transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
            dict set entry box $box
            dict set entry area [instance_area [dict get $entry transform] $box]
            lappend placed $entry
        }
        return [dict create tech $tech layers $layers uses $placed properties $properties]
    }

    # Box of a child, moved into the parent by its transform
    proc instance_area {transform box} {
        lassign $transform a b c d e f
        lassign $box x1 y1 x2 y2
        set xs {}
        set ys {}
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            lappend xs [expr {$a * $x + $b * $y + $c}]
            lappend ys [expr {$d * $x + $e * $y + $f}]
        }
        return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }

    proc rects_of {geometry types} {
        set rects {}
        foreach type $types {
            if {[dict exists $geometry layers $type]} {
                lappend rects {*}[dict get $geometry layers $type]
            }
        }
        return $rects
    }

    # Magic extraction

    proc ext_read {path} {
        return [ext_parse [read_text $path extraction] $path]
    }

    # Returns devices and equiv (pairs of names of one net)
    proc ext_parse {text name} {
        variable ext_length_scale
        set devices {}
        set equiv {}
        set scaled 0
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trimright $line]
            if {$line eq ""} {
                continue
            }
            set keyword [lindex [split $line] 0]
            switch -exact -- $keyword {
                timestamp - version - tech - style - resistclasses - parameters -
                port - node - substrate - cap - subcap - attr - killnode - resist - distance {
                }
                scale {
                    if {![regexp {^scale \d+ \d+ (\S+)$} $line -> length]
                            || ![string is double -strict $length]
                            || $length != $ext_length_scale} {
                        error "layout check: line $number of $name gives a scale other than 5 nm units: $line"
                    }
                    set scaled 1
                }
                equiv {
                    if {![regexp {^equiv "([^"]*)" "([^"]*)"$} $line -> first second]} {
                        error "layout check: can't read line $number of $name: $line"
                    }
                    lappend equiv [list $first $second]
                }
                device {
                    lappend devices [device_parse $line "line $number of $name"]
                }
                default {
                    error "layout check: can't read line $number of $name: $line"
                }
            }
        }
        if {!$scaled} {
            error "layout check: $name has no scale line"
        }
        return [dict create devices $devices equiv $equiv]
    }

    # A device line is: device CLASS MODEL x1 y1 x2 y2, parameters as
    # name=value, one quoted substrate name, then each terminal as a quoted
    # net, a length and its attributes.
    proc device_parse {line where} {
        if {![regexp {^device (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)((?: \S+)*)$} $line \
                -> class model x1 y1 x2 y2 rest]} {
            error "layout check: can't read device at $where: $line"
        }
        set tokens [regexp -all -inline {"[^"]*"|\S+} $rest]
        set index 0
        while {$index < [llength $tokens] && [regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} [lindex $tokens $index]]} {
            incr index
        }
        set terminals {}
        set rest [lrange $tokens $index end]
        if {[llength $rest] < 4 || ([llength $rest] - 1) % 3
                || ![regexp {^"([^"]*)"$} [lindex $rest 0] -> substrate]} {
            error "layout check: can't read device at $where: $line"
        }
        foreach {net length attributes} [lrange $rest 1 end] {
            if {![regexp {^"([^"]*)"$} $net -> net] || ![string is integer -strict $length]
                    || [string index $attributes 0] eq "\""} {
                error "layout check: can't read device at $where: $line"
            }
            lappend terminals $net
        }
        return [dict create class $class model $model box [list $x1 $y1 $x2 $y2] \
            substrate $substrate terminals $terminals]
    }

    # Base, emitter and collector, in the order Magic writes a pnp_05v5
    proc device_roles {device} {
        set model [dict get $device model]
        if {![string match sky130_fd_pr__pnp_05v5* $model]} {
            error "layout check: can't tell the emitter of a $model device; the dummy and centroid rules know pnp_05v5 only"
        }
        if {[llength [dict get $device terminals]] != 3} {
            error "layout check: a $model device with terminals [dict get $device terminals], not base, emitter and collector"
        }
        lassign [dict get $device terminals] base emitter collector
        return [dict create base $base emitter $emitter collector $collector]
    }

    # Net of a name, following equiv lines
    proc net_names {equiv} {
        set net [dict create]
        foreach pair $equiv {
            lassign $pair first second
            set a [net_of $net $first]
            set b [net_of $net $second]
            if {$a ne $b} {
                dict for {name root} $net {
                    if {$root eq $b} {
                        dict set net $name $a
                    }
                }
                dict set net $b $a
            }
        }
        return $net
    }

    proc net_of {net name} {
        if {[dict exists $net $name]} {
            return [dict get $net $name]
        }
        return $name
    }

    # Intent

    proc intent_read {properties} {
        set intent [dict create centroid 0 rings {} groups {} device {}]
        if {[dict exists $properties coign_device]} {
            dict set intent device [dict get $properties coign_device]
        }
        if {[dict exists $properties coign_groups]} {
            set groups [dict get $properties coign_groups]
            if {[catch {llength $groups}] || ![llength $groups]} {
                error "layout check: coign_groups \"$groups\" is not a list of net names"
            }
            dict set intent groups $groups
        }
        if {[dict exists $properties coign_centroid]} {
            set centroid [dict get $properties coign_centroid]
            if {$centroid ni {0 1}} {
                error "layout check: coign_centroid $centroid is not understood; known: 0, 1"
            }
            dict set intent centroid $centroid
        }
        set row [expr {[dict get $intent device] in {res_xhigh_po nfet_01v8 pfet_01v8 pfet_01v8_lvt}}]
        dict set intent stack 1
        dict set intent common {}
        if {[dict exists $properties coign_stack]} {
            set stack [dict get $properties coign_stack]
            if {![string is integer -strict $stack] || $stack < 1} {
                error "layout check: coign_stack $stack is not a count of 1 or more"
            }
            dict set intent stack $stack
        }
        if {[dict exists $properties coign_common]} {
            set common [dict get $properties coign_common]
            if {[catch {llength $common}]} {
                error "layout check: coign_common \"$common\" is not a list of net names"
            }
            dict set intent common $common
        }
        if {[dict exists $properties coign_dummies] && $row} {
            set dummies [dict get $properties coign_dummies]
            if {![string is integer -strict $dummies] || $dummies < 0} {
                error "layout check: coign_dummies $dummies of a [dict get $intent device] row is not a count of 0 or more"
            }
            dict set intent dummies $dummies
        } elseif {[dict exists $properties coign_dummies]} {
            set dummies [dict get $properties coign_dummies]
            if {$dummies ni {ring none}} {
                error "layout check: coign_dummies $dummies is not understood; known: ring, none"
            }
            dict set intent dummies $dummies
            if {$dummies eq "ring"} {
                set pattern {}
                if {[dict exists $properties coign_pattern]} {
                    set pattern [dict get $properties coign_pattern]
                }
                if {![regexp {^centroid([1-9][0-9]*)x([1-9][0-9]*)$} $pattern -> side other] || $side != $other} {
                    error "layout check: coign_dummies ring needs coign_pattern centroidNxN, not \"$pattern\""
                }
                dict set intent side $side
                dict set intent pattern $pattern
            }
        }
        if {([dict exists $intent dummies] || [dict get $intent centroid]) && ![llength [dict get $intent groups]]} {
            error "layout check: coign_dummies and coign_centroid need coign_groups"
        }
        if {[dict exists $properties coign_rings]} {
            set rings [dict get $properties coign_rings]
            if {[catch {llength $rings}] || ![llength $rings]} {
                error "layout check: coign_rings \"$rings\" is not a list of rings"
            }
            foreach ring $rings {
                if {[catch {dict size $ring}]} {
                    error "layout check: ring \"$ring\" of coign_rings is not a dict"
                }
                foreach key [dict keys $ring] {
                    if {$key ni {type net around}} {
                        error "layout check: ring \"$ring\" has key $key; known: type, net, around"
                    }
                }
                foreach key {type net around} {
                    if {![dict exists $ring $key]} {
                        error "layout check: ring \"$ring\" has no $key"
                    }
                }
                if {[dict get $ring type] ni {ptap ntap}} {
                    error "layout check: ring type [dict get $ring type] is not understood; known: ptap, ntap"
                }
                if {[catch {llength [dict get $ring around]}] || ![llength [dict get $ring around]]} {
                    error "layout check: ring \"$ring\" goes around no cell"
                }
                dict lappend intent rings $ring
            }
        }
        return $intent
    }

    # Flattening and extraction, in a Magic of its own

    proc find_program {program} {
        global env
        if {![info exists env(PATH)]} {
            return ""
        }
        foreach directory [split $env(PATH) :] {
            if {$directory eq ""} {
                set directory .
            }
            set path [file join $directory $program]
            if {[file isfile $path] && [file executable $path]} {
                return $path
            }
        }
        return ""
    }

    proc flatten_and_extract {cell folder scratch} {
        global env
        if {![info exists env(PDK_ROOT)]} {
            error "layout check: PDK_ROOT is not set"
        }
        set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        if {![file isfile $rc]} {
            error "layout check: there is no $rc"
        }
        set magic [find_program magic]
        if {$magic eq ""} {
            error "layout check: magic is not on PATH"
        }
        set command [list $magic -dnull -noconsole -rcfile $rc]
        set limit [find_program timeout]
        if {$limit ne ""} {
            set command [list $limit 600 {*}$command]
        }

        file mkdir $scratch
        set flat ${cell}_flat
        set script [file join $scratch flatten.tcl]
        set log [file join $scratch flatten.log]
        set flat_mag [file join $scratch $flat.mag]
        set flat_ext [file join $scratch $flat.ext]
        file delete $flat_mag $flat_ext $script $log

        # Magic keeps going after an error in a script, so the script sets
        # its own exit code.
        set channel [open $script w]
        puts $channel "if {\[catch {"
        puts $channel "    addpath [list $folder]"
        puts $channel "    load $cell"
        puts $channel "    flatten $flat"
        puts $channel "    load $flat"
        puts $channel "    save"
        puts $channel "    extract all"
        puts $channel "} message\]} {"
        puts $channel "    puts stderr \"layout check: \$message\""
        puts $channel "    exit 1"
        puts $channel "}"
        puts $channel "exit 0"
        close $channel

        set here [pwd]
        cd $scratch
        try {
            set status [catch {exec {*}$command $script </dev/null >& $log} message]
        } finally {
            cd $here
        }
        set output {}
        if {[file isfile $log]} {
            set output [read_text $log log]
        }
        set tail [join [lrange [split [string trim $output] \n] end-5 end] "\n"]
        if {$status} {
            error "layout check: Magic failed on $cell ($message); see $log:\n$tail"
        }
        foreach line [split $output \n] {
            if {[regexp {couldn't be read|^Error} $line]} {
                error "layout check: Magic could not read all of $cell: $line"
            }
        }
        foreach {path what} [list $flat_mag "flattened layout" $flat_ext extraction] {
            if {![file isfile $path]} {
                error "layout check: Magic wrote no $what of $cell ($path); see $log"
            }
        }
        return [list $flat_mag $flat_ext]
    }

    # Geometry

    # Rects that overlap or share an edge of some length; a shared corner
    # is no connection
    proc rects_touch {a b} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        set width [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
        set height [expr {min($ay2, $by2) - max($ay1, $by1)}]
        return [expr {$width >= 0 && $height >= 0 && ($width > 0 || $height > 0)}]
    }

    # Connected groups of rects, each as a list of rects
    proc components {rects} {
        set count [llength $rects]
        set parent {}
        for {set i 0} {$i < $count} {incr i} {
            lappend parent $i
        }
        set order {}
        for {set i 0} {$i < $count} {incr i} {
            lappend order [list $i [lindex $rects $i 0]]
        }
        set order [lsort -integer -index 1 $order]
        # sweep over x, so that only rects that can meet are compared
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $order $i 0]
            set rect [lindex $rects $a]
            set right [lindex $rect 2]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $order $j 0]
                if {[lindex $order $j 1] > $right} {
                    break
                }
                if {[rects_touch $rect [lindex $rects $b]]} {
                    set ra [find_root $parent $a]
                    set rb [find_root $parent $b]
                    if {$ra != $rb} {
                        lset parent $rb $ra
                    }
                }
            }
        }
        set groups [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict lappend groups [find_root $parent $i] [lindex $rects $i]
        }
        return [dict values $groups]
    }

    proc find_root {parent index} {
        while {[lindex $parent $index] != $index} {
            set index [lindex $parent $index]
        }
        return $index
    }

    proc bbox {rects} {
        set x1 {}
        foreach rect $rects {
            lassign $rect a b c d
            if {$x1 eq ""} {
                lassign $rect x1 y1 x2 y2
            } else {
                set x1 [expr {min($x1, $a)}]
                set y1 [expr {min($y1, $b)}]
                set x2 [expr {max($x2, $c)}]
                set y2 [expr {max($y2, $d)}]
            }
        }
        if {$x1 eq ""} {
            return {}
        }
        return [list $x1 $y1 $x2 $y2]
    }

    proc rects_overlap {a b} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
    }

    proc component_holds {component x1 y1 x2 y2} {
        foreach rect $component {
            if {[rects_overlap $rect [list $x1 $y1 $x2 $y2]]} {
                return 1
            }
        }
        return 0
    }

    # Devices

    # Every device with its roles, its kind (dummy, unit or other), its
    # group and the doubled centre and width of its emitter. Magic puts a
    # pnp's point on the corner of its base region (nbase), so the emitter
    # is the pdiff/pdiffc group inside that region.
    proc devices_classify {extracted geometry groups} {
        variable emitter_types
        variable base_types
        set net [net_names [dict get $extracted equiv]]
        set group_of [dict create]
        foreach group $groups {
            dict set group_of [net_of $net $group] $group
        }
        set emitters [lmap component [components [rects_of $geometry $emitter_types]] {
            list [bbox $component] $component
        }]
        set bases [lmap component [components [rects_of $geometry $base_types]] {
            list [bbox $component] $component
        }]

        set devices {}
        foreach device [dict get $extracted devices] {
            set roles [device_roles $device]
            set nets [lsort -unique [lmap name [dict get $device terminals] {net_of $net $name}]]
            set emitter [net_of $net [dict get $roles emitter]]
            set group {}
            if {[llength $nets] == 1} {
                set kind dummy
            } elseif {[dict exists $group_of $emitter]} {
                set kind unit
                set group [dict get $group_of $emitter]
            } else {
                set kind other
            }

            # emitter areas in the base region that holds the point, or
            # else the one under the point
            set point [dict get $device box]
            set found {}
            foreach base $bases {
                lassign $base outline rects
                if {![rects_overlap $outline $point] || ![component_holds $rects {*}$point]} {
                    continue
                }
                foreach emitter_area $emitters {
                    lassign $emitter_area area pieces
                    if {![rects_overlap $outline $area]} {
                        continue
                    }
                    foreach rect $rects {
                        if {[component_holds $pieces {*}$rect]} {
                            lappend found $area
                            break
                        }
                    }
                }
                break
            }
            if {![llength $found]} {
                foreach emitter_area $emitters {
                    lassign $emitter_area area pieces
                    if {[rects_overlap $area $point] && [component_holds $pieces {*}$point]} {
                        lappend found $area
                    }
                }
            }
            set centre {}
            set width {}
            if {[llength $found] == 1} {
                lassign [lindex $found 0] ex1 ey1 ex2 ey2
                set centre [list [expr {$ex1 + $ex2}] [expr {$ey1 + $ey2}]]
                set width [expr {min($ex2 - $ex1, $ey2 - $ey1)}]
            }
            lappend devices [dict merge $device $roles [dict create kind $kind group $group \
                centre $centre width $width emitters [llength $found]]]
        }
        return $devices
    }

    proc device_place {device} {
        if {[llength [dict get $device centre]] == 2} {
            return [place {*}[dict get $device centre]]
        }
        lassign [dict get $device box] x1 y1
        return [place [expr {2 * $x1}] [expr {2 * $y1}]]
    }

    proc device_text {device} {
        if {[dict exists $device gate]} {
            lassign [dict get $device ends] a b
            return "[dict get $device model] with gate [dict get $device gate] and diffusions $a and $b on bulk [dict get $device substrate]"
        }
        if {[dict exists $device ends]} {
            lassign [dict get $device ends] a b
            return "[dict get $device model] with ends $a and $b on substrate [dict get $device substrate]"
        }
        return "[dict get $device model] with base [dict get $device base], emitter [dict get $device emitter] and collector [dict get $device collector]"
    }

    # Resistor arrays

    # Every res_xhigh_po device with its ends, its kind (dummy, unit or
    # other), its resistor and the doubled centre of its body. Magic writes
    # the body's own node first and the two ends after it, and puts the
    # device's point on the body's lower left corner. A unit belongs to the
    # resistor whose NAME_a or NAME_b port its series chain reaches.
    proc res_classify {extracted geometry groups} {
        variable res_body_types
        set net [net_names [dict get $extracted equiv]]
        set bodies [lmap component [components [rects_of $geometry $res_body_types]] {
            list [bbox $component] $component
        }]

        set devices {}
        foreach device [dict get $extracted devices] {
            set model [dict get $device model]
            if {![string match sky130_fd_pr__res_xhigh_po* $model]} {
                error "layout check: a $model device in a res_xhigh_po array; the dummy and centroid rules know res_xhigh_po only"
            }
            if {[llength [dict get $device terminals]] != 3} {
                error "layout check: a $model device with terminals [dict get $device terminals], not its body and two ends"
            }
            lassign [dict get $device terminals] - a b
            set a [net_of $net $a]
            set b [net_of $net $b]
            set substrate [net_of $net [dict get $device substrate]]
            set kind [expr {$a eq $b && $b eq $substrate ? "dummy" : "unit"}]

            set point [dict get $device box]
            set found {}
            foreach body $bodies {
                lassign $body area pieces
                if {[rects_overlap $area $point] && [component_holds $pieces {*}$point]} {
                    lappend found $area
                }
            }
            set centre {}
            if {[llength $found] == 1} {
                lassign [lindex $found 0] x1 y1 x2 y2
                set centre [list [expr {$x1 + $x2}] [expr {$y1 + $y2}]]
            }
            lappend devices [dict create model $model box $point substrate $substrate \
                ends [list $a $b] kind $kind group {} centre $centre bodies [llength $found]]
        }

        # series chains of the units, joined at their ends
        set chain [dict create]
        foreach device $devices {
            if {[dict get $device kind] eq "unit"} {
                lassign [dict get $device ends] a b
                set ra [net_of $chain $a]
                set rb [net_of $chain $b]
                if {$ra ne $rb} {
                    dict for {name root} $chain {
                        if {$root eq $rb} {
                            dict set chain $name $ra
                        }
                    }
                    dict set chain $rb $ra
                }
            }
        }
        set owners [dict create]
        foreach group $groups {
            foreach end {a b} {
                set root [net_of $chain [net_of $net ${group}_$end]]
                if {![dict exists $owners $root] || $group ni [dict get $owners $root]} {
                    dict lappend owners $root $group
                }
            }
        }
        set classified {}
        foreach device $devices {
            if {[dict get $device kind] eq "unit"} {
                set root [net_of $chain [lindex [dict get $device ends] 0]]
                set owner {}
                if {[dict exists $owners $root]} {
                    set owner [dict get $owners $root]
                }
                if {[llength $owner] == 1 && [llength [dict get $device centre]] == 2} {
                    dict set device group [lindex $owner 0]
                } else {
                    dict set device kind other
                    dict set device owners $owner
                }
            }
            lappend classified $device
        }
        return $classified
    }

    # Dummies: the first and the last N columns are dummies, every terminal
    # on one net. A dummy between units is allowed.
    proc res_dummy_items {cell intent devices {unit segment} {per_dummy 1}} {
        set items {}
        set wanted [expr {[dict get $intent dummies] * $per_dummy}]
        set groups [dict get $intent groups]
        set placed {}
        foreach device $devices {
            if {[llength [dict get $device centre]] != 2} {
                lappend items [item dummies $cell fail [device_place $device] \
                    "[device_text $device] has [dict get $device bodies] bodies under its point, not one"]
                continue
            }
            if {[dict get $device kind] eq "other"} {
                if {[llength [dict get $device owners]] > 1} {
                    set text "[device_text $device] lies on a chain that joins [join [dict get $device owners] { and }]"
                } else {
                    set text "[device_text $device] is neither a dummy nor a $unit of [join $groups {, }]"
                }
                lappend items [item dummies $cell fail [device_place $device] $text]
            }
            lappend placed [list [lindex [dict get $device centre] 0] $device]
        }
        set columns [lsort -integer -index 0 $placed]
        if {[llength $columns] < 2 * $wanted} {
            lappend items [item dummies $cell fail {} \
                "[llength $columns] ${unit}s in all, fewer than the $wanted dummies asked for at each end"]
            return $items
        }

        # end columns; a device already reported as other is not named twice
        set present 0
        if {$wanted} {
            foreach {side list} [list left [lrange $columns 0 [expr {$wanted - 1}]] \
                    right [lreverse [lrange $columns end-[expr {$wanted - 1}] end]]] {
                set index 0
                foreach entry $list {
                    set device [lindex $entry 1]
                    incr index
                    switch -- [dict get $device kind] {
                        dummy {
                            incr present
                        }
                        unit {
                            lappend items [item dummies $cell fail [device_place $device] \
                                "column $index from the $side holds a $unit of [dict get $device group], where a dummy is asked for"]
                        }
                    }
                }
            }
        }
        set count 0
        foreach entry $columns {
            if {[dict get [lindex $entry 1] kind] eq "dummy"} {
                incr count
            }
        }
        if {![llength $items]} {
            lappend items [item dummies $cell pass {} \
                "$present of [expr {2 * $wanted}] end dummies present, each with every terminal on one net; $count dummies in all"]
        } else {
            lappend items [item dummies $cell fail {} \
                "$present of [expr {2 * $wanted}] end dummies present"]
        }
        return $items
    }

    # MOS rows

    # Every MOS device with its gate and diffusion nets, its kind and the
    # doubled centre of its gate. Magic writes the gate first and the two
    # diffusion terminals after it, and puts the device's point on the
    # gate's lower left corner. A unit belongs to the group whose net its
    # series chain reaches, the chain running through every diffusion net
    # that is not a common one (the pair's source, the bulk).
    proc mos_classify {extracted geometry groups common} {
        variable mos_gate_types
        set net [net_names [dict get $extracted equiv]]
        set shared [lmap name $common {net_of $net $name}]
        set bodies [lmap component [components [rects_of $geometry $mos_gate_types]] {
            list [bbox $component] $component
        }]

        set devices {}
        foreach device [dict get $extracted devices] {
            set model [dict get $device model]
            if {![regexp {^sky130_fd_pr__[np]fet_01v8} $model]} {
                error "layout check: a $model device in a MOS row; the dummy and centroid rules know nfet_01v8, pfet_01v8 and pfet_01v8_lvt only"
            }
            if {[llength [dict get $device terminals]] != 3} {
                error "layout check: a $model device with terminals [dict get $device terminals], not its gate and two diffusions"
            }
            lassign [lmap name [dict get $device terminals] {net_of $net $name}] gate a b
            set substrate [net_of $net [dict get $device substrate]]
            set kind [expr {$gate eq $a && $a eq $b && $b eq $substrate ? "dummy" : "unit"}]

            set point [dict get $device box]
            set found {}
            foreach body $bodies {
                lassign $body area pieces
                if {[rects_overlap $area $point] && [component_holds $pieces {*}$point]} {
                    lappend found $area
                }
            }
            set centre {}
            if {[llength $found] == 1} {
                lassign [lindex $found 0] x1 y1 x2 y2
                set centre [list [expr {$x1 + $x2}] [expr {$y1 + $y2}]]
            }
            lappend devices [dict create model $model box $point substrate $substrate gate $gate \
                ends [list $a $b] kind $kind group {} centre $centre bodies [llength $found]]
        }

        # series chains through the nets that are not common
        set chain [dict create]
        foreach device $devices {
            if {[dict get $device kind] ne "unit"} {
                continue
            }
            set own {}
            foreach end [dict get $device ends] {
                if {$end ni $shared} {
                    lappend own $end
                }
            }
            if {[llength $own] == 2} {
                lassign $own a b
                set ra [net_of $chain $a]
                set rb [net_of $chain $b]
                if {$ra ne $rb} {
                    dict for {name root} $chain {
                        if {$root eq $rb} {
                            dict set chain $name $ra
                        }
                    }
                    dict set chain $rb $ra
                }
            }
        }
        set owners [dict create]
        foreach group $groups {
            set root [net_of $chain [net_of $net $group]]
            if {![dict exists $owners $root] || $group ni [dict get $owners $root]} {
                dict lappend owners $root $group
            }
        }
        set classified {}
        foreach device $devices {
            if {[dict get $device kind] eq "unit"} {
                set roots {}
                foreach end [dict get $device ends] {
                    if {$end ni $shared} {
                        set root [net_of $chain $end]
                        if {$root ni $roots} {
                            lappend roots $root
                        }
                    }
                }
                set owner {}
                foreach root $roots {
                    if {[dict exists $owners $root]} {
                        lappend owner {*}[dict get $owners $root]
                    }
                }
                if {[llength $owner] == 1 && [llength [dict get $device centre]] == 2} {
                    dict set device group [lindex $owner 0]
                } else {
                    dict set device kind other
                    dict set device owners $owner
                }
            }
            lappend classified $device
        }
        return $classified
    }

    # Unit lattice

    # Origin and pitch of one axis from doubled centres. Centres within
    # the tolerance are one column, and the most common value stands for it.
    proc lattice_axis {values tolerance} {
        set clusters {}
        set cluster {}
        foreach value [lsort -integer $values] {
            if {[llength $cluster] && $value - [lindex $cluster 0] > $tolerance} {
                lappend clusters $cluster
                set cluster {}
            }
            lappend cluster $value
        }
        if {[llength $cluster]} {
            lappend clusters $cluster
        }
        if {[llength $clusters] < 2} {
            return {}
        }
        set marks {}
        foreach cluster $clusters {
            set counts [dict create]
            foreach value $cluster {
                dict incr counts $value
            }
            set best {}
            dict for {value count} $counts {
                if {$best eq "" || $count > [dict get $counts $best]} {
                    set best $value
                }
            }
            lappend marks $best
        }
        set pitch {}
        foreach a [lrange $marks 0 end-1] b [lrange $marks 1 end] {
            if {$pitch eq "" || $b - $a < $pitch} {
                set pitch [expr {$b - $a}]
            }
        }
        return [list [lindex $marks 0] $pitch]
    }

    proc lattice_index {value axis} {
        lassign $axis origin pitch
        return [expr {int(round(double($value - $origin) / $pitch))}]
    }

    proc lattice_value {index axis} {
        lassign $axis origin pitch
        return [expr {$origin + $index * $pitch}]
    }

    # Dummies: every place of the ring around the NxN block of units holds
    # exactly one dummy
    proc dummy_items {cell intent devices} {
        set items {}
        set groups [dict get $intent groups]
        set wanted [dict get $intent dummies]
        set dummies {}
        set units {}
        foreach device $devices {
            switch -- [dict get $device kind] {
                dummy {
                    lappend dummies $device
                }
                unit {
                    lappend units $device
                }
                default {
                    lappend items [item dummies $cell fail [device_place $device] \
                        "[device_text $device] is neither a dummy nor a unit of [join $groups {, }]"]
                }
            }
        }

        if {$wanted eq "none"} {
            foreach device $dummies {
                lappend items [item dummies $cell fail [device_place $device] \
                    "dummy [device_text $device] where coign_dummies is none"]
            }
            if {![llength $items]} {
                lappend items [item dummies $cell pass {} "no dummy, as coign_dummies none asks"]
            }
            return $items
        }

        set side [dict get $intent side]
        set ring [expr {($side + 2) * ($side + 2) - $side * $side}]
        set placed {}
        foreach device [concat $units $dummies] {
            if {[llength [dict get $device centre]] != 2} {
                lappend items [item dummies $cell fail [device_place $device] \
                    "[device_text $device] has [dict get $device emitters] emitter areas in its base region, not one"]
            } else {
                lappend placed $device
            }
        }
        if {![llength $placed]} {
            lappend items [item dummies $cell fail {} "no unit or dummy found, while [dict get $intent pattern] asks for $ring dummies"]
            return $items
        }
        set tolerance [tcl::mathfunc::min {*}[lmap device $placed {dict get $device width}]]
        set columns [lattice_axis [lmap device $placed {lindex [dict get $device centre] 0}] $tolerance]
        set rows [lattice_axis [lmap device $placed {lindex [dict get $device centre] 1}] $tolerance]
        if {$columns eq "" || $rows eq ""} {
            lappend items [item dummies $cell fail [device_place [lindex $placed 0]] \
                "the units stand in one row or column, so no lattice can be found for $ring dummies"]
            return $items
        }

        # lattice place of every device; one off its place is reported
        set at [dict create]
        foreach device $placed {
            lassign [dict get $device centre] x y
            set column [lattice_index $x $columns]
            set row [lattice_index $y $rows]
            if {abs($x - [lattice_value $column $columns]) > $tolerance
                    || abs($y - [lattice_value $row $rows]) > $tolerance} {
                lappend items [item dummies $cell fail [device_place $device] \
                    "[device_text $device] stands off the unit lattice"]
                continue
            }
            dict lappend at [list $column $row] $device
        }

        # The block is the NxN window that holds the most units
        set spots {}
        foreach device $units {
            lassign [dict get $device centre] x y
            lappend spots [list [lattice_index $x $columns] [lattice_index $y $rows]]
        }
        if {![llength $spots]} {
            lappend items [item dummies $cell fail {} "no unit of [join $groups {, }] found"]
            return $items
        }
        set low_column [tcl::mathfunc::min {*}[lmap spot $spots {lindex $spot 0}]]
        set high_column [tcl::mathfunc::max {*}[lmap spot $spots {lindex $spot 0}]]
        set low_row [tcl::mathfunc::min {*}[lmap spot $spots {lindex $spot 1}]]
        set high_row [tcl::mathfunc::max {*}[lmap spot $spots {lindex $spot 1}]]
        set best -1
        for {set column [expr {min($low_column, $high_column - $side + 1)}]} \
                {$column <= max($low_column, $high_column - $side + 1)} {incr column} {
            for {set row [expr {min($low_row, $high_row - $side + 1)}]} \
                    {$row <= max($low_row, $high_row - $side + 1)} {incr row} {
                set count 0
                foreach spot $spots {
                    lassign $spot c r
                    if {$c >= $column && $c < $column + $side && $r >= $row && $r < $row + $side} {
                        incr count
                    }
                }
                if {$count > $best} {
                    set best $count
                    set first_column $column
                    set first_row $row
                }
            }
        }

        set ring_places {}
        for {set column [expr {$first_column - 1}]} {$column <= $first_column + $side} {incr column} {
            for {set row [expr {$first_row - 1}]} {$row <= $first_row + $side} {incr row} {
                if {$column < $first_column || $column >= $first_column + $side
                        || $row < $first_row || $row >= $first_row + $side} {
                    lappend ring_places [list $column $row]
                }
            }
        }

        set present 0
        foreach spot $ring_places {
            set here {}
            if {[dict exists $at $spot]} {
                set here [dict get $at $spot]
            }
            set found {}
            foreach device $here {
                if {[dict get $device kind] eq "dummy"} {
                    lappend found $device
                }
            }
            set place [place [lattice_value [lindex $spot 0] $columns] [lattice_value [lindex $spot 1] $rows]]
            if {[llength $found] == 1} {
                incr present
            } elseif {[llength $found] > 1} {
                lappend items [item dummies $cell fail $place "[llength $found] dummies at one place of the ring"]
            } else {
                set text "no dummy at this place of the ring"
                foreach device $here {
                    append text "; [device_text $device] stands there"
                }
                lappend items [item dummies $cell fail $place $text]
            }
        }
        dict for {spot here} $at {
            if {$spot in $ring_places} {
                continue
            }
            lassign $spot column row
            set inside [expr {$column >= $first_column && $column < $first_column + $side
                && $row >= $first_row && $row < $first_row + $side}]
            foreach device $here {
                if {[dict get $device kind] eq "dummy"} {
                    lappend items [item dummies $cell fail [device_place $device] \
                        "dummy [device_text $device] stands off the ring"]
                } elseif {!$inside} {
                    lappend items [item dummies $cell fail [device_place $device] \
                        "unit [device_text $device] stands outside the [dict get $intent pattern] block"]
                }
            }
        }

        if {![llength $items]} {
            lappend items [item dummies $cell pass {} "$present dummies on the ring around the [dict get $intent pattern] block"]
        } else {
            lappend items [item dummies $cell fail {} "$present of $ring dummies on the ring around the [dict get $intent pattern] block"]
        }
        return $items
    }

    # Centroid

    # Offsets of each group's centroid from the centre of the bounding box
    # of all units. Input is a dict of group -> doubled unit centres. Each
    # offset is dx/den and dy/den internal units, so that no division is
    # made.
    proc centroid_offsets {groups} {
        set all {}
        dict for {group centres} $groups {
            lappend all {*}$centres
        }
        if {![llength $all]} {
            error "layout check: no unit centre to take a centroid of"
        }
        set xs [lmap centre $all {lindex $centre 0}]
        set ys [lmap centre $all {lindex $centre 1}]
        set across_x [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
        set across_y [expr {[tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]}]
        set offsets {}
        dict for {group centres} $groups {
            set count [llength $centres]
            if {!$count} {
                continue
            }
            set sum_x 0
            set sum_y 0
            foreach centre $centres {
                incr sum_x [lindex $centre 0]
                incr sum_y [lindex $centre 1]
            }
            lappend offsets [dict create group $group count $count \
                dx [expr {2 * $sum_x - $count * $across_x}] \
                dy [expr {2 * $sum_y - $count * $across_y}] \
                den [expr {4 * $count}] \
                sum_x $sum_x sum_y $sum_y]
        }
        return $offsets
    }

    # A group passes below one grid step on each axis
    proc offset_passes {offset} {
        dict with offset {}
        return [expr {abs($dx) < $den && abs($dy) < $den}]
    }

    # The group with the largest offset on either axis; the first wins a tie
    proc worst_group {offsets} {
        set worst {}
        foreach offset $offsets {
            set size [expr {max(abs([dict get $offset dx]), abs([dict get $offset dy]))}]
            if {$worst eq ""} {
                set worst $offset
                set worst_size $size
                continue
            }
            if {$size * [dict get $worst den] > $worst_size * [dict get $offset den]} {
                set worst $offset
                set worst_size $size
            }
        }
        return $worst
    }

    proc nanometres {numerator denominator} {
        return [format %.2f [expr {5.0 * $numerator / $denominator}]]
    }

    proc centroid_items {cell groups devices} {
        set items {}
        set centres [dict create]
        foreach group $groups {
            dict set centres $group {}
        }
        foreach device $devices {
            if {[dict get $device kind] ne "unit"} {
                continue
            }
            if {[llength [dict get $device centre]] != 2} {
                lappend items [item centroid $cell fail [device_place $device] \
                    "unit [device_text $device] has [dict get $device emitters] emitter areas in its base region, not one"]
                continue
            }
            dict lappend centres [dict get $device group] [dict get $device centre]
        }
        set present 0
        dict for {group list} $centres {
            if {![llength $list]} {
                lappend items [item centroid $cell fail {} "group $group has no unit"]
            } else {
                incr present
            }
        }
        if {!$present} {
            return $items
        }
        set worst [worst_group [centroid_offsets $centres]]
        dict with worst {}
        set place [list [um_ratio $sum_x $count] [um_ratio $sum_y $count]]
        set text "group $group of $count: centroid [nanometres $dx $den] nm in x and [nanometres $dy $den] nm in y off the array centre, which must be under 5 nm on each axis"
        if {[offset_passes $worst]} {
            lappend items [item centroid $cell pass $place "worst $text"]
        } else {
            lappend items [item centroid $cell fail $place "worst $text"]
        }
        return $items
    }

    proc um_ratio {doubled count} {
        set text [format %.5f [expr {0.0025 * $doubled / $count}]]
        set text [string trimright [string trimright $text 0] .]
        if {$text eq "-0"} {
            set text 0
        }
        return $text
    }

    # Rings

    # Rects with the given boxes cut away
    proc subtract_boxes {rects boxes} {
        foreach box $boxes {
            lassign $box bx1 by1 bx2 by2
            set left {}
            foreach rect $rects {
                if {![rects_overlap $rect $box]} {
                    lappend left $rect
                    continue
                }
                lassign $rect x1 y1 x2 y2
                if {$y1 < $by1} {
                    lappend left [list $x1 $y1 $x2 $by1]
                }
                if {$y2 > $by2} {
                    lappend left [list $x1 $by2 $x2 $y2]
                }
                set low [expr {max($y1, $by1)}]
                set high [expr {min($y2, $by2)}]
                if {$x1 < $bx1} {
                    lappend left [list $x1 $low $bx1 $high]
                }
                if {$x2 > $bx2} {
                    lappend left [list $bx2 $low $x2 $high]
                }
            }
            set rects $left
        }
        return $rects
    }

    # Fills the plane from outside, blocked by the ring's rects, on a grid
    # made of every rect and box edge, so that a gap of one unit is one
    # cell. Two rects that meet at a corner only leave the ring open, so the
    # fill may also pass between cells that share a corner. Returns {} when
    # no guarded box is reached, otherwise the doubled point where the leak
    # last enters the ring's bounding box.
    proc ring_leak {rects boxes} {
        if {![llength $rects]} {
            error "layout check: a ring with no rect"
        }
        set xs {}
        set ys {}
        foreach rect [concat $rects $boxes] {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
        set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
        set columns [expr {[llength $xs] - 1}]
        set rows [expr {[llength $ys] - 1}]

        # 0 free, 1 ring, 2 guarded
        set cells [lrepeat [expr {$columns * $rows}] 0]
        foreach {shapes mark} [list $rects 1 $boxes 2] {
            foreach rect $shapes {
                lassign $rect x1 y1 x2 y2
                set c1 [lsearch -sorted -integer $xs $x1]
                set c2 [lsearch -sorted -integer $xs $x2]
                set r1 [lsearch -sorted -integer $ys $y1]
                set r2 [lsearch -sorted -integer $ys $y2]
                for {set c $c1} {$c < $c2} {incr c} {
                    for {set r $r1} {$r < $r2} {incr r} {
                        set index [expr {$c * $rows + $r}]
                        if {$mark == 1 || [lindex $cells $index] == 0} {
                            lset cells $index $mark
                        }
                    }
                }
            }
        }

        # Edge moves alone first, so that a gap is placed at the middle of
        # the edge it opens on; corner moves only where nothing else leaks.
        lassign [ring_fill $cells $columns $rows {1 0 -1 0 0 1 0 -1}] reached from
        if {$reached < 0} {
            lassign [ring_fill $cells $columns $rows {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1}] reached from
        }
        if {$reached < 0} {
            return {}
        }

        # path back to the outside
        set path [list $reached]
        set index $reached
        while {$index != 0} {
            set index [lindex $from $index]
            set path [linsert $path 0 $index]
        }
        lassign [bbox $rects] rx1 ry1 rx2 ry2
        set crossing {}
        set previous {}
        foreach index $path {
            set c [expr {$index / $rows}]
            set r [expr {$index % $rows}]
            set inside [expr {[lindex $xs $c] >= $rx1 && [lindex $xs $c+1] <= $rx2
                && [lindex $ys $r] >= $ry1 && [lindex $ys $r+1] <= $ry2}]
            if {$previous ne "" && $inside && ![lindex $previous 2]} {
                set crossing [list [lindex $previous 0] [lindex $previous 1] $c $r]
            }
            set previous [list $c $r $inside]
        }
        if {$crossing eq ""} {
            # the guarded box itself reaches past the ring
            set last [lindex $path end-1]
            set crossing [list [expr {$last / $rows}] [expr {$last % $rows}] \
                [expr {$reached / $rows}] [expr {$reached % $rows}]]
        }
        lassign $crossing c1 r1 c2 r2
        if {$c1 == $c2} {
            set x [expr {[lindex $xs $c1] + [lindex $xs $c1+1]}]
        } else {
            set x [expr {2 * [lindex $xs [expr {max($c1, $c2)}]]}]
        }
        if {$r1 == $r2} {
            set y [expr {[lindex $ys $r1] + [lindex $ys $r1+1]}]
        } else {
            set y [expr {2 * [lindex $ys [expr {max($r1, $r2)}]]}]
        }
        return [list $x $y]
    }

    # Breadth-first fill from the outside corner cell. Returns the first
    # guarded cell reached (or -1) and the cell each cell was reached from.
    proc ring_fill {cells columns rows moves} {
        set from [lrepeat [expr {$columns * $rows}] -1]
        lset from 0 0
        set queue [list 0]
        set head 0
        while {$head < [llength $queue]} {
            set index [lindex $queue $head]
            incr head
            if {[lindex $cells $index] == 2} {
                return [list $index $from]
            }
            set c [expr {$index / $rows}]
            set r [expr {$index % $rows}]
            foreach {dc dr} $moves {
                set nc [expr {$c + $dc}]
                set nr [expr {$r + $dr}]
                if {$nc < 0 || $nr < 0 || $nc >= $columns || $nr >= $rows} {
                    continue
                }
                set next [expr {$nc * $rows + $nr}]
                if {[lindex $cells $next] == 1 || [lindex $from $next] >= 0} {
                    continue
                }
                lset from $next $index
                lappend queue $next
            }
        }
        return [list -1 $from]
    }

    proc ring_item {cell ring layout geometry} {
        variable tap_types
        set type [dict get $ring type]
        set around [dict get $ring around]
        set boxes {}
        set missing {}
        foreach child $around {
            set found 0
            foreach use [dict get $layout uses] {
                if {[dict get $use cell] eq $child || [dict get $use id] eq $child} {
                    lappend boxes [dict get $use area]
                    set found 1
                }
            }
            if {!$found} {
                lappend missing $child
            }
        }
        if {[llength $missing]} {
            return [item ring $cell fail {} "$type ring around [join $around {, }]: $cell places no [join $missing {, }]"]
        }
        lassign [bbox $boxes] x1 y1 x2 y2
        set middle [place [expr {$x1 + $x2}] [expr {$y1 + $y2}]]
        set rects [subtract_boxes [rects_of $geometry [dict get $tap_types $type]] $boxes]
        if {![llength $rects]} {
            return [item ring $cell fail $middle \
                "no $type tap ([join [dict get $tap_types $type] {, }]) around [join $around {, }]"]
        }
        set leak [ring_leak $rects $boxes]
        if {$leak eq ""} {
            return [item ring $cell pass {} "closed $type ring around [join $around {, }]"]
        }
        return [item ring $cell fail [place {*}$leak] \
            "$type ring around [join $around {, }] is open: the outside reaches the guarded cells through here"]
    }
}

# Sign-off of one cell: signoff's drc and lvs, then the layout rule check

namespace eval coign {
    proc check {name args} {
        variable out
        set command coign::check

        # json is loaded here, not when coign is sourced, so that the
        # generators run on a machine without tcllib
        if {[catch {package require json} message]} {
            error "$command: can't load the json package of tcllib, which reads signoff's report: $message"
        }
        set options [parse_options $command $args {-folder} {}]
        check_name $command $name
        set folder [file normalize [dict get [dict merge [list -folder $out] $options] -folder]]
        foreach suffix {mag spice} {
            if {![file isfile [file join $folder $name.$suffix]]} {
                error "$command: there is no [file join $folder $name.$suffix]"
            }
        }

        # Every part is judged, so that one error message names all that failed
        set parts [dict create]
        set problems {}
        set broken {}
        if {[catch {check_rings_around $name $folder} rings]} {
            lappend problems "rings can't be read: $rings"
            set rings {}
            lappend broken rules
        }
        set cells [concat [list $name] [lsearch -all -inline -not -exact $rings $name]]
        if {[catch {check_signoff $name $folder $cells} checks]} {
            lappend problems "signoff can't run: $checks"
            foreach part {drc lvs} {
                dict set parts $part [dict create status error items {}]
                lappend broken $part
            }
        } else {
            set parts $checks
        }
        if {"rules" in $broken} {
            dict set parts rules [dict create status error items {}]
        } elseif {[catch {check_rules $cells $folder} rules]} {
            lappend problems "rules can't run: $rules"
            dict set parts rules [dict create status error items {}]
            lappend broken rules
        } else {
            dict set parts rules $rules
        }
        dict set parts cells $cells

        foreach part {drc lvs rules} {
            if {$part in $broken || [dict get $parts $part status] eq "pass"} {
                continue
            }
            set failed {}
            foreach item [dict get $parts $part items] {
                if {[dict get $item status] ne "pass"} {
                    lappend failed [check_item_text $part $item]
                }
            }
            if {![llength $failed]} {
                lappend failed "status [dict get $parts $part status] with no failing item"
            }
            lappend problems "$part failed: [join $failed {; }]"
        }
        if {[llength $problems]} {
            return -code error -errorcode [list COIGN CHECK $parts] \
                "$command $name: [join $problems {; }]"
        }
        return $parts
    }

    proc check_item_text {part item} {
        if {$part eq "rules"} {
            set text "[dict get $item rule] in [dict get $item cell]"
            if {[dict get $item place] ne ""} {
                append text " at [dict get $item place]"
            }
            return "$text ([dict get $item text])"
        }
        return "[dict get $item name] ([dict get $item text])"
    }

    # The name is coign's own, so it never meets a configuration of the
    # project (signoff/coign.toml is named coign). A name of the form
    # coign-CELL would be read as a variant of coign and take its pending rows.
    proc check_configuration_name {name} {
        return coign_check_$name
    }

    proc check_toml_string {text} {
        return "\"[string map [list \\ \\\\ \" \\\"] $text]\""
    }

    proc check_configuration {name folder cells} {
        variable root
        # signoff reads these characters in a path as a pattern or a variable
        if {[regexp {[*?${}\[\]"\\]} $folder]} {
            error "folder $folder holds a character that signoff would expand"
        }
        set directory [file join $root build check $name]
        file mkdir $directory
        set path [file join $directory signoff.toml]
        set channel [open $path w]
        puts $channel "# drc and lvs of $name, written by coign::check"
        puts $channel "name = [check_toml_string [check_configuration_name $name]]"
        puts $channel "kind = \"cells\""
        puts $channel "kit = \"sky130\""
        puts $channel ""
        puts $channel "\[library\]"
        puts $channel "cells = \[[join [lmap cell $cells {check_toml_string $cell}] {, }]\]"
        puts $channel "layout = [check_toml_string [file join $folder {{cell}.mag}]]"
        puts $channel "schematic = [check_toml_string [file join $folder {{cell}.spice}]]"
        puts $channel "mag_path = \[[check_toml_string $folder]\]"
        puts $channel "row = false"
        puts $channel "reason = \"an analog primitive, placed as a block and never in a row\""
        close $channel
        return $path
    }

    # Searches PATH on every call. Tcl's auto_execok keeps what it found
    # once, and a test that changes PATH would then reach the old program.
    proc check_find_program {program} {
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
                return [file normalize $path]
            }
        }
        return ""
    }

    proc check_signoff {name folder cells} {
        variable root
        set program [check_find_program signoff]
        if {$program eq ""} {
            error "signoff is not on PATH"
        }
        set configuration [check_configuration $name $folder $cells]
        set report [file join $root build signoff [check_configuration_name $name] report.json]

        # A report left by an earlier run must never stand for this one
        file delete $report

        # signoff exits 1 when a check fails; the report still tells which
        set here [pwd]
        cd $root
        try {
            set status [catch {exec $program run $configuration --only drc,lvs 2>@1} output options]
        } finally {
            cd $here
        }
        set exit 0
        if {$status} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "signoff did not finish: $output"
            }
            set exit [lindex $code 2]
        }
        regsub {\n?child process exited abnormally$} $output {} output
        set last [lindex [split [string trim $output] \n] end]
        if {![file isfile $report]} {
            error "signoff exited $exit and wrote no $report; it said: $last"
        }
        return [check_read_report $report [check_configuration_name $name] $cells]
    }

    # drc and lvs of report.json as status and items. Only pass passes, a
    # failing item fails its check whatever the check's status says, and a
    # check that names no item of the cell has judged nothing.
    proc check_read_report {path configuration cells} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {json::json2dict $text} report]} {
            error "can't read $path: $report"
        }
        if {[catch {dict size $report}]} {
            error "can't read $path: not a JSON object"
        }
        foreach key {name verdict checks} {
            if {![dict exists $report $key]} {
                error "$path has no $key"
            }
        }
        if {[dict get $report name] ne $configuration} {
            error "$path is the report of [dict get $report name], not of $configuration"
        }
        set verdict [dict get $report verdict]
        if {$verdict ni {PASS OPEN PARTIAL FAIL ERROR}} {
            error "$path has an unknown verdict $verdict"
        }

        set parts [dict create]
        set failed 0
        foreach part {drc lvs} {
            if {![dict exists $report checks $part]} {
                error "$path has no $part check"
            }
            set check [dict get $report checks $part]
            foreach key {status items} {
                if {![dict exists $check $key]} {
                    error "the $part check of $path has no $key"
                }
            }
            set status [dict get $check status]
            set items {}
            set judged {}
            foreach item [dict get $check items] {
                foreach key {name status text} {
                    if {![dict exists $item $key]} {
                        error "an item of the $part check of $path has no $key"
                    }
                }
                if {[dict get $item status] ne "pass"} {
                    set status fail
                }
                set item_name [dict get $item name]
                foreach cell $cells {
                    if {$item_name eq $cell || [string match $cell/* $item_name]} {
                        lappend judged $cell
                    }
                }
                lappend items [dict create name $item_name status [dict get $item status] text [dict get $item text]]
            }
            foreach cell $cells {
                if {$status eq "pass" && $cell ni $judged} {
                    error "the $part check of $path has no item of $cell"
                }
            }
            if {$status ne "pass"} {
                incr failed
            }
            dict set parts $part [dict create status $status items $items]
        }
        if {$verdict in {FAIL ERROR} && !$failed} {
            error "$path says $verdict while drc and lvs passed"
        }
        return $parts
    }

    # Ring cells in FOLDER whose coign_rings property has a ring around
    # NAME. An unreadable property stops the search, because a ring that
    # can't be read might be one around NAME.
    proc check_rings_around {name folder} {
        set found {}
        foreach path [lsort [glob -nocomplain -directory $folder -types f *.mag]] {
            set cell [file rootname [file tail $path]]
            foreach ring [check_read_rings $path] {
                if {$name in [dict get $ring around] && $cell ni $found} {
                    lappend found $cell
                }
            }
        }
        return $found
    }

    proc check_read_rings {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set section {}
        set rings {}
        foreach line [split $text \n] {
            if {[regexp {^<< (\S+) >>$} $line -> section]} {
                continue
            }
            if {$section ne "properties"
                    || ![regexp {^string coign_rings(?:\s+(.*))?$} $line -> value]} {
                continue
            }
            if {[catch {llength $value}] || [llength $value] == 0} {
                error "can't read coign_rings of $path: \"$value\""
            }
            foreach ring $value {
                if {[catch {dict size $ring}]} {
                    error "can't read coign_rings of $path: \"$ring\" is not a ring"
                }
                foreach key {type net around} {
                    if {![dict exists $ring $key]} {
                        error "can't read coign_rings of $path: \"$ring\" has no $key"
                    }
                }
                if {[dict get $ring type] ni {ptap ntap}} {
                    error "can't read coign_rings of $path: type [dict get $ring type] is neither ptap nor ntap"
                }
                if {[dict get $ring net] eq "" || [catch {llength [dict get $ring around]}]
                        || [llength [dict get $ring around]] == 0} {
                    error "can't read coign_rings of $path: \"$ring\" names no net or no cell"
                }
                lappend rings $ring
            }
        }
        return $rings
    }

    # The layout rule check of a cell and of every ring recorded around it
    proc check_rules {cells folder} {
        if {[info commands ::coign::layout_check] eq ""} {
            error "coign::layout_check is not loaded"
        }
        set status pass
        set items {}
        foreach cell $cells {
            set result [layout_check $cell -folder $folder]
            if {[catch {dict size $result}] || ![dict exists $result status]
                    || ![dict exists $result items]} {
                error "coign::layout_check $cell gave \"$result\", not a status and items"
            }
            foreach item [dict get $result items] {
                foreach key {rule cell status place text} {
                    if {[catch {dict exists $item $key} present] || !$present} {
                        error "coign::layout_check $cell gave an item with no $key: \"$item\""
                    }
                }
                if {[dict get $item status] ne "pass"} {
                    set status fail
                }
                lappend items $item
            }
            if {[dict get $result status] ne "pass"} {
                set status fail
            }
        }
        return [dict create status $status items $items]
    }
}

#!/usr/bin/env tclsh
# Says at which temperatures the static bench printed figures and where it refused
#
#   tclsh benches/bg_ua/static_guard.tcl ?LOG?
#
# Without LOG it runs the static bench on the schematic at tt first. It exits
# 0 only when the TC and every figure at -40, 27 and 125 C were printed.

set static_temperatures {27 125 -40}
set static_figures {vref_v idd_ua line_mv_per_v psrr_db}

# Outcome of each temperature in a static log: a dict of TEMP to figures or "refused"
proc static_outcomes {text} {
    global static_temperatures static_figures
    set outcomes [dict create]
    set tc ""
    set figures [dict create]
    set next 0
    foreach line [split $text \n] {
        if {[regexp {^static: the core is dead at (\S+) C or at one end} $line -> temperature]} {
            if {[dict size $figures] > 0} {
                error "static log: figures at [lindex $static_temperatures $next] C break off before $line"
            }
            if {$temperature ne [lindex $static_temperatures $next]} {
                error "static log: refusal at $temperature C where [lindex $static_temperatures $next] C was due"
            }
            dict set outcomes $temperature refused
            incr next
            continue
        }
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ne "tc_ppm" && $name ni $static_figures} {
            continue
        }
        if {![string is double -strict $value]} {
            error "static log: $name is not a number: $line"
        }
        if {$name eq "tc_ppm"} {
            set tc $value
            continue
        }
        if {$next >= [llength $static_temperatures]} {
            error "static log: more figures than temperatures: $line"
        }
        if {[dict exists $figures $name]} {
            error "static log: $name twice at [lindex $static_temperatures $next] C"
        }
        dict set figures $name $value
        if {[dict size $figures] == [llength $static_figures]} {
            dict set outcomes [lindex $static_temperatures $next] $figures
            set figures [dict create]
            incr next
        }
    }
    if {[dict size $figures] > 0} {
        error "static log: figures at [lindex $static_temperatures $next] C are incomplete"
    }
    if {$next != [llength $static_temperatures]} {
        error "static log: $next of [llength $static_temperatures] temperatures have an outcome"
    }
    return [dict create tc $tc temperatures $outcomes]
}

# One line of verdict, and whether every figure was printed
proc static_verdict {outcomes} {
    global static_temperatures
    set refused {}
    foreach temperature $static_temperatures {
        if {[dict get $outcomes temperatures $temperature] eq "refused"} {
            lappend refused $temperature
        }
    }
    set tc [dict get $outcomes tc]
    if {[llength $refused] == [llength $static_temperatures] && $tc eq ""} {
        return [list 0 "static: refused at every temperature, and no TC"]
    }
    if {[llength $refused] > 0} {
        return [list 0 "static: refused at [join $refused {, }] C[expr {$tc eq {} ? {, and no TC} : {}}]"]
    }
    if {$tc eq ""} {
        return [list 0 "static: no TC, though every temperature printed its figures"]
    }
    return [list 1 "static: live at every temperature, TC $tc ppm/C"]
}

proc read_log {path} {
    if {![file isfile $path]} {
        error "static log: there is no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "static log: $path is empty"
    }
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    cd $root
    if {[llength $argv] > 0} {
        set log [lindex $argv 0]
    } else {
        set out build/static_guard
        catch {exec signoff sim signoff/bg_ua.toml static --corner tt --schematic --out $out 2>@1} printed
        puts $printed
        set log $out/spec/static/tt/run.log
    }
    if {[catch {static_verdict [static_outcomes [read_log $log]]} verdict]} {
        puts stderr $verdict
        exit 2
    }
    puts [lindex $verdict 1]
    exit [expr {[lindex $verdict 0] ? 0 : 1}]
}

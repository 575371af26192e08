#!/usr/bin/env tclsh
# Says whether the startup bench settles within the startup row's limit at ss and -40 C
#
#   tclsh benches/bg_ua/startup_guard.tcl ?LOG?
#
# Without LOG it runs the startup deck on the schematic at ss and -40 C only.
# It exits 0 when both fast ramps settled within the limit, 1 when they did
# not or the bench found no live state, and 2 when it can't decide.

set guard_temperature -40
set guard_corner ss

# Tcl takes nan and inf as doubles, so figures are matched as decimals
proc is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# The startup row's max from the locked specification
proc startup_limit {path} {
    if {![file isfile $path]} {
        error "limits: there is no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match {spec]]*} $block]} {
            continue
        }
        if {![regexp -line {^\s*name\s*=\s*"startup"\s*$} $block]} {
            continue
        }
        if {![regexp -line {^\s*max\s*=\s*(\S+)\s*$} $block -> max]} {
            error "limits: the startup row of $path has no max"
        }
        if {![is_number $max]} {
            error "limits: the startup row's max is not a number: $max"
        }
        lappend found $max
    }
    if {[llength $found] != 1} {
        error "limits: [llength $found] startup rows in $path"
    }
    return [lindex $found 0]
}

# The startup deck with its temperature loop reduced to one temperature
proc cold_deck {text temperature} {
    set lines [split $text \n]
    set loops [lsearch -all -regexp $lines {^\s*foreach t\s}]
    if {[llength $loops] != 1} {
        error "startup deck: [llength $loops] temperature loops where one was expected"
    }
    set index [lindex $loops 0]
    regexp {^(\s*foreach t)\s+(.*)$} [lindex $lines $index] -> head temperatures
    if {$temperature ni $temperatures} {
        error "startup deck: the loop runs $temperatures C, without $temperature C"
    }
    return [join [lreplace $lines $index $index "$head $temperature"] \n]
}

# Settling figures of a log of one temperature: "refused" or the list of settle_us
proc startup_outcome {text temperature} {
    set settles {}
    set slow 0
    set refused 0
    foreach line [split $text \n] {
        if {[regexp {^startup:.*\sat (-?[0-9.]+) C\y} $line -> at] && $at ne $temperature} {
            error "startup log: a line of $at C where only $temperature C was run: $line"
        }
        if {[regexp {^startup: no live state at } $line]} {
            set refused 1
            continue
        }
        if {![regexp {^\s*(settle_us|slow_settle_us)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            error "startup log: $name is not a number: $line"
        }
        if {$name eq "settle_us"} {
            lappend settles $value
        } else {
            incr slow
        }
    }
    if {$refused} {
        if {[llength $settles] > 0 || $slow > 0} {
            error "startup log: figures beside a refusal"
        }
        return refused
    }
    if {[llength $settles] != 2} {
        error "startup log: [llength $settles] settle_us where the two fast ramps give 2"
    }
    if {$slow != 1} {
        error "startup log: $slow slow_settle_us where the slow ramp gives 1"
    }
    return $settles
}

# One line of verdict, and whether it passed
proc startup_verdict {outcome limit corner temperature} {
    set place "at $corner and $temperature C"
    if {$outcome eq "refused"} {
        return [list 0 "startup: no live state $place, so no settling time"]
    }
    set worst [tcl::mathfunc::max {*}$outcome]
    set limit_words "[format %g $limit] us"
    if {$worst > $limit} {
        return [list 0 "startup: not settled within $limit_words $place, worst ramp $worst us"]
    }
    return [list 1 "startup: settled within $limit_words $place, worst ramp $worst us"]
}

proc read_log {path} {
    if {![file isfile $path]} {
        error "startup log: there is no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "startup log: $path is empty"
    }
    return $text
}

# Run the cold deck through signoff, with a configuration of its own beside it
proc run_cold {corner temperature} {
    set folder build/startup_guard
    file mkdir $folder
    set channel [open benches/bg_ua/startup.sp]
    set deck [cold_deck [read $channel] $temperature]
    close $channel
    set channel [open $folder/startup_cold.sp w]
    puts -nonewline $channel $deck
    close $channel
    set channel [open $folder/startup_cold.toml w]
    puts $channel "# written by benches/bg_ua/startup_guard.tcl"
    puts $channel {include = ["signoff/bg_ua.limits.toml", "signoff/bg_ua.project.toml"]}
    puts $channel {name = "startup_cold"}
    puts $channel {}
    puts $channel {[[bench]]}
    puts $channel {name = "startup_cold"}
    puts $channel "deck = \"$folder/startup_cold.sp\""
    puts $channel {cell = "bg_ua"}
    close $channel
    if {[catch {exec signoff sim $folder/startup_cold.toml startup_cold --corner $corner --at temp=$temperature --schematic --out $folder/run -j 1 2>@1} printed]} {
        puts $printed
        error "startup: signoff sim of the cold deck failed"
    }
    puts $printed

    # signoff names the run's folder after the corner and the temperature
    set logs [glob -nocomplain $folder/run/spec/startup_cold/$corner*/run.log]
    if {[llength $logs] != 1} {
        error "startup: [llength $logs] logs of the cold deck at $corner where one was expected"
    }
    return [lindex $logs 0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    cd $root
    if {[catch {
        set limit [startup_limit signoff/bg_ua.limits.toml]
        if {[llength $argv] > 0} {
            set log [lindex $argv 0]
        } else {
            set log [run_cold $guard_corner $guard_temperature]
        }
        startup_verdict [startup_outcome [read_log $log] $guard_temperature] $limit $guard_corner $guard_temperature
    } verdict]} {
        puts stderr $verdict
        exit 2
    }
    puts [lindex $verdict 1]
    exit [expr {[lindex $verdict 0] ? 0 : 1}]
}

#!/usr/bin/env tclsh
# Compares every VREF of the static and mismatch runs with the hand formula
#
#   tclsh benches/bg_ua/vref_check.tcl ?RUN_FOLDER?
#
# RUN_FOLDER is the folder of a `signoff run` (default build/signoff/bg_ua).
# Exits 0 within the bound, 1 over it, 2 when the check can't run or a run
# that the folder's report.json lists has no log.

# Bound on |VREF - hand| / hand. Mismatch is the largest source we know: the
# amplifier's random offset, the MP2 to MP3 mirror error and the errors of R0,
# R1b and R2 give a sigma of 0.36 % by the coefficients of doc/hand_sizing.md
# (0.39 % on the 40 samples), while the corners without mismatch stay under
# 0.1 %. We allow four sigma, rounded up. One unit more or less in R1 still
# shows as 1.7 % or more at 27 and -40 C.
set vref_bound 0.015

set static_temperatures {27 125 -40}
set checked_benches {static mismatch}
set mismatch_row vref_spread

proc read_text {path} {
    if {![file isfile $path]} {
        error "there is no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Drawn unit counts of R0, R1 and R2, from the set lines of the sizing file
proc drawn_counts {sizing} {
    set text [read_text $sizing]
    set counts [dict create]
    foreach key {r0 r1 r2} {
        set lines [regexp -all -inline -line "^set\\s+${key}_units\\s+(\\S+)\\s*\$" $text]
        if {[llength $lines] == 0} {
            error "$sizing: no ${key}_units"
        }
        set value [lindex $lines end]
        if {![string is integer -strict $value] || $value <= 0} {
            error "$sizing: ${key}_units is $value"
        }
        dict set counts $key $value
    }
    return $counts
}

proc hand_vref {counts vbe dvbe} {
    dict with counts {
        return [expr {double($r2) / $r0 * $dvbe + double($r2) / $r1 * $vbe}]
    }
}

# Runs that signoff made: the static bench at every corner and the mismatch
# bench at every sample of its row. We take them from the run's own
# report.json, not from the configuration, because signoff empties the folder
# and writes the report in the same run as the logs, while the configuration
# can change after the run.
proc expected_runs {folder} {
    global mismatch_row
    package require json
    set path [file join $folder report.json]
    set text [read_text $path]
    if {[catch {json::json2dict $text} report]} {
        error "can't read $path as JSON: $report"
    }
    if {[catch {dict get $report checks spec items} items]} {
        error "$path has no items of the spec check"
    }

    # corners and the mismatch row's samples
    set corner_lists {}
    set sample_sets {}
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item text} text]} {
            error "$path: a spec item without a name or a text: $item"
        }
        if {$name eq "corners"} {
            if {![regexp {^\w+(, \w+)*$} $text]} {
                error "$path: the corners item reads '$text'"
            }
            lappend corner_lists [split [string map {", " ,} $text] ,]
        } elseif {$name eq $mismatch_row || [string match $mismatch_row/* $name]} {
            if {[regexp { at (\w+), [^,]* of (\d+) samples$} $text -> corner count]} {
                lappend sample_sets [list $corner $count]
            }
        }
    }
    if {[llength $corner_lists] != 1} {
        error "$path has [llength $corner_lists] corners items where one was due"
    }
    set corners [lindex $corner_lists 0]
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "$path names a corner twice: [join $corners {, }]"
    }
    if {[llength $sample_sets] == 0} {
        error "$path gives no sample count of the $mismatch_row row"
    }
    if {[llength [lsort -unique $sample_sets]] > 1} {
        error "$path gives the $mismatch_row row different samples: [join $sample_sets {, }]"
    }
    lassign [lindex $sample_sets 0] sample_corner count
    if {$count < 1} {
        error "$path gives the $mismatch_row row $count samples"
    }

    set runs [lmap corner $corners {file join spec static $corner}]
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend runs [file join spec mismatch ${sample_corner}_sample_$sample]
    }
    return $runs
}

# Outcomes of one log in print order, each a triple or "refused"
proc log_outcomes {bench text path} {
    global static_temperatures
    set outcomes {}
    set triple {}
    set due vref_v
    foreach line [split $text \n] {
        set refusal 0
        if {$bench eq "static"} {
            if {[regexp {^static: the core is dead at (\S+) C or at one end of the supply range} $line -> temperature]} {
                set refusal 1
                set place [llength $outcomes]
                if {$place < [llength $static_temperatures] && $temperature ne [lindex $static_temperatures $place]} {
                    error "$path: refusal at $temperature C where [lindex $static_temperatures $place] C was due"
                }
            }
        } elseif {[regexp {^mismatch: the core is dead} $line]} {
            set refusal 1
        }
        if {$refusal} {
            if {$due ne "vref_v"} {
                error "$path: a triple is cut off by the refusal: $line"
            }
            lappend outcomes refused
            continue
        }

        if {![regexp {^\s*(vref_v|vbe_v|dvbe_v)\s*=\s*(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {$name ne $due} {
            if {$due eq "vref_v"} {
                error "$path: $name without a vref_v ahead of it"
            }
            error "$path: a triple is cut off, $name where $due was due"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$path: $name is not a number: $line"
        }
        lappend triple $value
        switch $name {
            vref_v {set due vbe_v}
            vbe_v {set due dvbe_v}
            dvbe_v {
                lappend outcomes $triple
                set triple {}
                set due vref_v
            }
        }
    }
    if {$due ne "vref_v"} {
        error "$path: a triple is cut off, the log ends where $due was due"
    }

    if {$bench eq "static"} {
        set wanted [llength $static_temperatures]
        if {[llength $outcomes] != $wanted} {
            error "$path: [llength $outcomes] of $wanted temperatures have an outcome"
        }
    } elseif {[llength $outcomes] != 1} {
        error "$path: [llength $outcomes] outcomes where one sample was due"
    }
    return $outcomes
}

# Name of each outcome of a run, by its bench and its folder
proc point_names {bench folder count} {
    global static_temperatures
    if {$bench eq "static"} {
        return [lmap temperature [lrange $static_temperatures 0 $count-1] {string cat $temperature " C"}]
    }
    if {[regexp {_sample_(\d+)$} $folder -> sample]} {
        return [list "sample $sample"]
    }
    return [list "sample $folder"]
}

# Errors of one run: live points, refused points and the worst error
proc run_errors {bench folder outcomes counts} {
    set names [point_names $bench $folder [llength $outcomes]]
    set points 0
    set refused {}
    set worst ""
    set worst_point ""
    foreach outcome $outcomes name $names {
        if {$outcome eq "refused"} {
            lappend refused $name
            continue
        }
        lassign $outcome vref vbe dvbe
        set hand [hand_vref $counts $vbe $dvbe]
        if {$hand <= 0} {
            error "$folder: the hand VREF at $name is $hand V"
        }
        set relative [expr {($vref - $hand) / $hand}]
        incr points
        if {$worst eq "" || abs($relative) > abs($worst)} {
            set worst $relative
            set worst_point $name
        }
    }
    return [dict create points $points refused $refused worst $worst point $worst_point]
}

# Every run of the checked benches under a run folder
proc check_folder {folder counts expected} {
    global checked_benches
    set logs [glob -nocomplain -directory $folder spec/*/*/run.log]
    if {[llength $logs] == 0} {
        error "no run.log under $folder/spec"
    }

    # every expected run and no other
    set present {}
    foreach log $logs {
        set run [file dirname $log]
        set bench [file tail [file dirname $run]]
        if {$bench in $checked_benches} {
            lappend present [file join spec $bench [file tail $run]]
        }
    }
    set missing {}
    foreach run $expected {
        if {$run ni $present} {
            lappend missing $run
        }
    }
    if {[llength $missing] > 0} {
        error "[llength $missing] of the [llength $expected] runs that report.json lists have no run.log:\
            [join $missing {, }]"
    }
    set unlisted {}
    foreach run [lsort -dictionary $present] {
        if {$run ni $expected} {
            lappend unlisted $run
        }
    }
    if {[llength $unlisted] > 0} {
        error "report.json lists no run [join $unlisted {, }]"
    }

    # static ahead of mismatch, samples in numeric order
    set ranked {}
    foreach log [lsort -dictionary $logs] {
        set bench [file tail [file dirname [file dirname $log]]]
        set rank [lsearch $checked_benches $bench]
        lappend ranked [list [expr {$rank < 0 ? [llength $checked_benches] : $rank}] $bench $log]
    }

    set runs {}
    set skipped {}
    foreach entry [lsort -integer -index 0 $ranked] {
        lassign $entry rank bench log
        set run [file dirname $log]
        set name [file join spec $bench [file tail $run]]
        if {$bench ni $checked_benches} {
            lappend skipped $name
            continue
        }
        set outcomes [log_outcomes $bench [read_text $log] $log]
        lappend runs [dict merge [dict create run $name bench $bench] \
            [run_errors $bench [file tail $run] $outcomes $counts]]
    }
    return [dict create counts $counts runs $runs skipped $skipped expected [llength $expected]]
}

proc percent {error} {
    format "%+.3f %%" [expr {100 * $error}]
}

# Report lines and the exit code
proc verdict {result bound} {
    dict with result counts {
        set lines [list "hand VREF = $r2/$r0 dvbe_v + $r2/$r1 vbe_v"]
    }
    lappend lines "[dict get $result expected] static and mismatch runs listed in report.json, all present"
    foreach name [dict get $result skipped] {
        lappend lines "$name: skipped, only static and mismatch logs print vbe_v and dvbe_v"
    }
    set worst ""
    foreach run [dict get $result runs] {
        set points [dict get $run points]
        set line "[dict get $run run]: $points [expr {$points == 1 ? {point} : {points}}]"
        if {$points > 0} {
            append line ", worst [percent [dict get $run worst]] at [dict get $run point]"
            if {$worst eq "" || abs([dict get $run worst]) > abs([dict get $worst worst])} {
                set worst $run
            }
        }
        if {[llength [dict get $run refused]] > 0} {
            append line ", refused at [join [dict get $run refused] {, }]"
        }
        lappend lines $line
    }
    if {$worst eq ""} {
        error "every point was refused, so there is no VREF to compare"
    }
    set over [expr {abs([dict get $worst worst]) > $bound}]
    lappend lines "worst [percent [dict get $worst worst]] at [dict get $worst run], [dict get $worst point],\
        [expr {$over ? {over} : {within}}] the bound of [format %.3f [expr {100 * $bound}]] %"
    return [list [expr {$over ? 1 : 0}] $lines]
}

# Exit code and report lines for one run folder
proc run_check {folder sizing bound} {
    if {![file isdirectory $folder]} {
        return [list 2 [list "vref check: there is no run folder $folder"]]
    }
    if {[catch {verdict [check_folder $folder [drawn_counts $sizing] [expected_runs $folder]] $bound} outcome]} {
        return [list 2 [list "vref check: $outcome"]]
    }
    return $outcome
}

proc main {} {
    global argv vref_bound
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/bg_ua/vref_check.tcl ?RUN_FOLDER?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [file normalize [lindex $argv 0]]
    } else {
        set folder [file join $root build signoff bg_ua]
    }
    lassign [run_check $folder [file join $root design bg_ua sizing.tcl] $vref_bound] code lines
    puts [expr {$code == 2 ? "stderr" : "stdout"}] [join $lines \n]
    exit $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}

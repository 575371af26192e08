#!/usr/bin/env tclsh
# bg_ua startup bench with a forced offset in series with the gate of M1
#
#   tclsh benches/bg_ua/startup_offset.tcl ?-offsets {MV ...}? ?-points {{CORNER TEMP} ...}? ?-j CORES? ?-out DIR?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Three sigma of the offset at the amplifier input: the pair, sink, load,
# MP and R1 rows of the hand sizing's spread budget (0.171, 0.193, 0.181,
# 0.242 and 0.057 %), root sum of squares, over the offset weight of
# 0.721 % per mV.
set three_sigma_mv 1.670
set pair_instance XM1
set pair_gate VB
set offset_node m1_offset_gate
set supply 1.8
set settle_limit_us 100

# The first transient must start from its own op at 0 V of supply, where
# the live nodesets have let go and C1 is empty.
set empty_limit_v 0.01

# figures of one temperature, and how many times each is printed
set figure_counts {
    startup_idle_na 1 settle_us 2 release_error_pct 2 c1_start_v 1 slow_settle_us 1
    live_vref_v 1 va_vb_mv 1 c1_first_v 1
}

proc read_file {path} {
    if {![file isfile $path]} {
        error "startup: there is no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The netlist with a source of offset_mv between the gate net and the gate
# of the named instance, so that the gate sits offset_mv above the net.
proc insert_offset {text instance gate offset_mv node} {
    if {[regexp -nocase "(^|\\s)${node}(\\s|$)" $text]} {
        error "startup: the netlist already has a net $node"
    }
    set pattern "^$instance\\s+\\S+\\s+$gate\\s.*$"
    set found [regexp -all -nocase -line -inline -indices $pattern $text]
    if {[llength $found] != 1} {
        error "startup: the netlist holds [llength $found] lines of $instance with its gate on $gate, not one"
    }
    lassign [lindex $found 0] first last
    set words [regexp -all -inline {\S+} [string range $text $first $last]]
    set moved [join [lreplace $words 2 2 $node]]
    set source [format "V%s_offset %s %s dc %.6e" $instance $node $gate [expr {$offset_mv * 1e-3}]]
    return [string replace $text $first $last "$moved\n$source"]
}

# The kit's model lines of a corner (its _mm section for a sample), with
# whole paths, then seed, temperature and supply, as signoff writes them
proc kit_header {corner temperature supply {seed {}}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "startup: PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set section [expr {$seed eq "" ? $corner : "${corner}_mm"}]
    set lines [section_lines $library $section]
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}]" ".temp $temperature" ".param vdd=$supply"
    return "[join $lines \n]\n"
}

proc section_lines {library section} {
    set lines [split [read_file $library] \n]
    set begin [lsearch -regexp $lines "^\\.lib $section\\s*$"]
    set end [lsearch -start [expr {max($begin, 0)}] -regexp $lines {^\.endl}]
    if {$begin < 0 || $end < 0} {
        error "startup: the kit's library has no section $section"
    }
    set found {}
    foreach line [lrange $lines $begin+1 $end-1] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {[string match .lib* $line]} {
            lappend found {*}[section_lines [file join [file dirname $library] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match .include* $line]} {
            lappend found ".include [file join [file dirname $library] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend found $line
        }
    }
    return $found
}

# The startup bench cut to the given temperatures, without its title and
# .end, with the first transient point and the live op's VA - VB printed.
proc bench_copy {text temperatures} {
    set lines [split [string trimright $text] \n]
    if {![string match {\**} [lindex $lines 0]] || [string tolower [lindex $lines end]] ne ".end"} {
        error "startup: the bench has no title line or no .end"
    }
    set lines [lrange $lines 1 end-1]
    set edits [list \
        "the temperature loop" {^\s*foreach t 27 125 -40\s*$} [list "foreach t $temperatures"] \
        "the live VREF" {^\s*set live = "\$&live"\s*$} {
            {    set live = "$&live"}
            {    let va_vb_mv = 1000 * (v(xdut.VA) - v(xdut.VB))}
            {    echo "va_vb_mv = $&va_vb_mv"}
            {    echo "live_vref_v = $live"}
        } \
        "the fast ramps' transient" {^\s*tran 0\.5u 671u 0 1u\s*$} {
            {    tran 0.5u 671u 0 1u}
            {    let c1_first_v = v(xdut.xstart.c)[0]}
            {    echo "c1_first_v = $&c1_first_v"}
        }]
    foreach {label pattern replacement} $edits {
        set index [lsearch -all -regexp $lines $pattern]
        if {[llength $index] != 1} {
            error "startup: the bench holds [llength $index] lines of $label, not one"
        }
        set lines [lreplace $lines $index $index {*}$replacement]
    }
    return "[join $lines \n]\n"
}

# run.sp, cells.spice and .spiceinit of one run in its own folder
proc write_run {folder title header netlist body} {
    file mkdir $folder
    write_file [file join $folder cells.spice] $netlist
    set parameters [lsearch -all -inline -glob [split $header \n] .param*]
    write_file [file join $folder run.sp] "* $title\n$header.include cells.spice\n$body[join $parameters \n]\n.end\n"
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
}

# ngspice on each folder, at most cores at a time, each in its folder with
# its own start-up file. Returns a dict from folder to its exit message,
# empty where ngspice exited 0.
proc run_all {folders cores} {
    global env pool
    if {![string is integer -strict $cores] || $cores < 1} {
        error "startup: -j takes a count of 1 or more, not $cores"
    }
    set pool [dict create waiting $folders running 0 outcome {}]
    set saved [array get env SPICE_USERINIT_DIR]
    set here [pwd]
    while {[llength [dict get $pool waiting]] > 0 || [dict get $pool running] > 0} {
        while {[dict get $pool running] < $cores && [llength [dict get $pool waiting]] > 0} {
            set folder [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            set env(SPICE_USERINIT_DIR) $folder
            cd $folder
            set channel [open [list | ngspice -b run.sp 2>@1] r]
            cd $here
            set log [open [file join $folder run.log] w]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list finish_run $channel $log $folder]
            dict incr pool running
        }
        vwait pool
    }
    unset -nocomplain env(SPICE_USERINIT_DIR)
    array set env $saved
    return [dict get $pool outcome]
}

proc finish_run {channel log folder} {
    global pool
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set message ""
    if {[catch {close $channel} error]} {
        set message $error
    }
    dict set pool outcome $folder $message
    dict incr pool running -1
}

# {name {values}} of the figures of one temperature, or an error naming
# what is wrong with the log
proc read_figures {text log} {
    global figure_counts empty_limit_v
    if {![regexp -line {^Note: Compatibility modes selected: hs a\s*$} $text]} {
        error "startup: ngspice did not run in the kit's compatibility mode, so it missed the run's .spiceinit, see $log"
    }
    foreach pattern {
        {^\s*(Error|ERROR|Fatal|FATAL)\y.*$}
        {^.*simulation\(s\) aborted.*$}
        {^.*Timestep too small.*$}
        {^.*Nodeset on non-existent node.*$}
        {^.*no such vector.*$}
        {^\s*Undefined parameter.*$}
        {^.*Unable to open.*$}
        {^startup: no live state.*$}
    } {
        if {[regexp -line $pattern $text line]} {
            error "startup: [regsub {^startup: } [string trim $line] {}], see $log"
        }
    }
    set found {}
    foreach {name count} $figure_counts {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        set values [lmap {line value} $values {set value}]
        if {[llength $values] != $count} {
            error "startup: the log holds [llength $values] values of $name, not $count, see $log"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "startup: $name is not a number ($value), see $log"
            }
        }
        dict set found $name $values
    }
    set charge [dict get $found c1_first_v]
    if {abs($charge) > $empty_limit_v} {
        error "startup: C1 holds $charge V at the first point, so the first ramp did not start from an empty start-up, see $log"
    }
    return $found
}

# the figures of each run, or an error for the first that failed
proc collect {folders outcome} {
    set results {}
    foreach folder $folders {
        set log [file join $folder run.log]
        set message [dict get $outcome $folder]
        if {$message ne ""} {
            error "startup: ngspice failed in $folder ([string trim $message]), see $log"
        }
        dict set results $folder [read_figures [read_file $log] $log]
    }
    return $results
}

proc table_line {label figures} {
    dict with figures {
        format "| %s | %.1f | %.1f | %+.2f | %+.2f | %.3f | %.1f | %.4f | %+.3f | %.4f |" $label \
            {*}$settle_us {*}$release_error_pct $c1_start_v $slow_settle_us $live_vref_v $va_vb_mv $startup_idle_na
    }
}

proc table_head {first} {
    return "| $first | settle, first (us) | settle, second (us) | release error, first (%) | release error, second (%) | C1 at second ramp (V) | slow settle (us) | live VREF (V) | VA - VB (mV) | start-up idle (nA) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
}

# Runs each offset at each {corner temperature} and prints the table.
# Returns how many runs missed the settling limit.
proc main {offsets points cores out} {
    global root pair_instance pair_gate offset_node supply
    set netlist [read_file [file join $root build bg_ua bg_ua.spice]]
    set bench [read_file [file join $root benches bg_ua startup.sp]]
    file mkdir $out
    set out [file normalize $out]

    set folders {}
    set labels {}
    foreach offset $offsets {
        set changed [insert_offset $netlist $pair_instance $pair_gate $offset $offset_node]
        foreach point $points {
            lassign $point corner temperature
            set folder [file join $out [format "%s_%s_%+.3fmV" $corner $temperature $offset]]
            file delete -force $folder
            write_run $folder "startup with $offset mV at the gate of $pair_instance, $corner, $temperature C" \
                [kit_header $corner $temperature $supply] $changed [bench_copy $bench $temperature]
            lappend folders $folder
            lappend labels [format "%+.3f mV, %s, %s C" $offset $corner $temperature]
        }
    }

    set results [collect $folders [run_all $folders $cores]]
    puts [table_head "Offset, corner, temperature"]
    set by_label {}
    foreach folder $folders label $labels {
        puts [table_line $label [dict get $results $folder]]
        dict set by_label $label [dict get $results $folder]
    }
    puts "runs in $out"
    return [misses $by_label]
}

# how many fast ramps settled later than the limit
proc misses {results} {
    global settle_limit_us
    set count 0
    dict for {run figures} $results {
        foreach value [dict get $figures settle_us] {
            if {$value > $settle_limit_us} {
                incr count
            }
        }
    }
    return $count
}

proc options {arguments defaults} {
    set values $defaults
    foreach {option value} $arguments {
        if {![dict exists $defaults $option] || $value eq ""} {
            error "usage: [dict keys $defaults] with a value each"
        }
        dict set values $option $value
    }
    return $values
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set settings [options $argv [list -offsets [list $three_sigma_mv -$three_sigma_mv] -points {{ss -40} {tt 27}} \
            -j 1 -out [file join $root build startup_offset]]]
        main {*}[lmap option {-offsets -points -j -out} {dict get $settings $option}]
    } misses]} {
        puts stderr $misses
        exit 2
    }
    if {$misses > 0} {
        puts "$misses settling times over $settle_limit_us us"
        exit 1
    }
}

#!/usr/bin/env tclsh
# bg_ua loop gain at VG: unity-gain frequency and phase margin
#
# Run by signoff as the command of the loop bench, or by hand with
#   tclsh benches/bg_ua/loop.tcl HEADER NETLIST DIR

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set top_cell bg_ua
set drive_net loop_drive
set temperatures {27 125 -40}

proc read_file {path} {
    if {![file isfile $path]} {
        error "loop: there is no $path"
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

# SPICE lines with their continuations joined
proc logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "loop: garbled netlist, it opens with a continuation line: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc words_of {line} {
    regexp -all -inline {\S+} $line
}

# The subcircuits of a netlist, as a dict from the name in lower case to its
# name, ports, parameters, body lines and the indexes of its .subckt and .ends
proc read_cells {lines} {
    set cells {}
    set open ""
    set index 0
    foreach line $lines {
        set words [words_of $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$open ne ""} {
                error "loop: garbled netlist, a subcircuit opens inside $open: $line"
            }
            if {[llength $words] < 2} {
                error "loop: garbled netlist, a subcircuit without a name: $line"
            }
            set open [lindex $words 1]
            if {[dict exists $cells [string tolower $open]]} {
                error "loop: the netlist defines the subcircuit $open twice"
            }
            set ports {}
            set parameters {}
            foreach word [lrange $words 2 end] {
                if {[llength $parameters] > 0 || [string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    lappend parameters $word
                } else {
                    lappend ports $word
                }
            }
            set begin $index
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$open eq ""} {
                error "loop: garbled netlist, .ends outside a subcircuit: $line"
            }
            dict set cells [string tolower $open] [dict create name $open ports $ports \
                parameters $parameters lines $body begin $begin end $index]
            set open ""
        } elseif {$open ne ""} {
            lappend body $line
        }
        incr index
    }
    if {$open ne ""} {
        error "loop: garbled netlist, the subcircuit $open has no .ends"
    }
    return $cells
}

# nodes, cell and parameters of a subcircuit instance
proc instance_parts {words} {
    set nodes {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[llength $parameters] > 0 || [string first = $word] >= 0} {
            lappend parameters $word
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] < 2} {
        error "loop: garbled instance, it names no nodes and cell: [join $words]"
    }
    return [list [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
}

proc kit_cell {cell} {
    string match -nocase sky130_fd_pr__* $cell
}

# E or G with two output nodes, two control nodes and one gain
proc linear_source {words} {
    if {[llength $words] != 6} {
        return 0
    }
    foreach node [lrange $words 1 4] {
        if {[regexp {[=(\{]} $node]} {
            return 0
        }
    }
    regexp -nocase {^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*$} [lindex $words 5]
}

# how many of the words after an element's name are nodes
proc element_terminals {words} {
    set name [lindex $words 0]
    set line [join $words]
    switch -- [string tolower [string index $name 0]] {
        r - c - l - d - v - i {
            set count 2
        }
        m {
            set count 4
        }
        e - g {
            if {![linear_source $words]} {
                error "loop: the flattening carries only linear controlled sources, not $line"
            }
            set count 4
        }
        default {
            error "loop: the flattening does not know the terminals of $name: $line"
        }
    }
    if {[llength $words] <= $count} {
        error "loop: garbled line, $name needs $count nodes: $line"
    }
    return $count
}

# A net inside an instance at $path: a port takes the outer net, ground and
# .global nets stay, and every other net is named path.net.
proc flat_net {node path ports globals} {
    set key [string tolower $node]
    if {$key in $globals} {
        return $node
    }
    if {[dict exists $ports $key]} {
        return [dict get $ports $key]
    }
    return "$path.$node"
}

# ngspice's names: an instance keeps its path (which begins with x), and any
# other element puts its letter in front
proc flat_name {name path} {
    set name [string tolower $name]
    set letter [string index $name 0]
    if {$letter eq "x"} {
        return "$path.$name"
    }
    return "$letter.$path.$name"
}

# The element lines of one instance of a subcircuit of the netlist, expanded
# down to the kit's cells and plain elements. $path and $outer are the
# parent's path ("" for the top cell) and port map, $stack the cells above.
proc expand {cells words path outer globals stack} {
    set instance [lindex $words 0]
    lassign [instance_parts $words] nodes cell parameters
    set key [string tolower $cell]
    set definition [dict get $cells $key]
    set where [expr {$path eq "" ? $instance : [flat_name $instance $path]}]
    set inner [expr {$path eq "" ? [string tolower $instance] : $where}]

    if {$key in $stack} {
        set chain [lmap entry [lrange $stack [lsearch -exact $stack $key] end] {dict get $cells $entry name}]
        error "loop: recursion loop at $where, [join [concat $chain [list $cell]] { to }]"
    }
    if {[llength $parameters] > 0} {
        error "loop: $where passes parameters ([join $parameters]) to $cell, a subcircuit of the netlist, which the flattening cannot carry"
    }
    if {[llength [dict get $definition parameters]] > 0} {
        error "loop: the subcircuit $cell takes parameters ([join [dict get $definition parameters]]), which the flattening cannot carry"
    }
    set ports [dict get $definition ports]
    if {[llength $nodes] != [llength $ports]} {
        error "loop: $where passes [llength $nodes] nodes to $cell, which has [llength $ports] ports"
    }
    set map {}
    foreach port $ports node $nodes {
        if {$path ne ""} {
            set node [flat_net $node $path $outer $globals]
        }
        dict set map [string tolower $port] $node
    }

    set lines {}
    set names {}
    foreach line [dict get $definition lines] {
        set words [words_of $line]
        set first [string index [lindex $words 0] 0]
        if {[llength $words] == 0 || $first eq "*"} {
            continue
        }
        if {$first eq "."} {
            error "loop: the subcircuit $cell holds a line the flattening cannot carry: $line"
        }
        set name [string tolower [lindex $words 0]]
        if {$name in $names} {
            error "loop: two elements of the subcircuit $cell are named [lindex $words 0]"
        }
        lappend names $name
        if {[string equal -nocase $first x]} {
            lassign [instance_parts $words] inner_nodes inner_cell
            if {[dict exists $cells [string tolower $inner_cell]]} {
                lappend lines {*}[expand $cells $words $inner $map $globals [concat $stack [list $key]]]
                continue
            }
            if {![kit_cell $inner_cell]} {
                error "loop: [flat_name [lindex $words 0] $inner] is an instance of $inner_cell, which is neither defined in the netlist nor a kit cell"
            }
            set count [llength $inner_nodes]
        } else {
            set count [element_terminals $words]
        }
        set flat [list [flat_name [lindex $words 0] $inner]]
        foreach node [lrange $words 1 $count] {
            lappend flat [flat_net $node $inner $map $globals]
        }
        lappend lines [join [concat $flat [lrange $words $count+1 end]]]
    }
    return $lines
}

# The netlist with its top cell flattened: every instance of a subcircuit
# that the netlist defines is expanded in place, and every other line stays
# as it was.
proc flatten {text} {
    global top_cell
    set lines [logical_lines $text]
    set cells [read_cells $lines]
    set key [string tolower $top_cell]
    if {![dict exists $cells $key]} {
        error "loop: the netlist holds no subcircuit $top_cell"
    }
    set top [dict get $cells $key]

    # ground and the netlist's global nets
    set globals {0 gnd}
    foreach line $lines {
        set words [words_of $line]
        if {[string equal -nocase [lindex $words 0] .global]} {
            lappend globals {*}[string tolower [lrange $words 1 end]]
        }
    }

    # the top cell, instance by instance
    set body {}
    foreach line [dict get $top lines] {
        set words [words_of $line]
        if {[string equal -nocase [string index [lindex $words 0] 0] x]} {
            lassign [instance_parts $words] nodes cell
            if {[dict exists $cells [string tolower $cell]]} {
                lappend body {*}[expand $cells $words "" {} $globals [list $key]]
                continue
            }
            if {![kit_cell $cell]} {
                error "loop: [lindex $words 0] is an instance of $cell, which is neither defined in the netlist nor a kit cell"
            }
        }
        lappend body $line
    }

    # names must stay unique
    set names {}
    foreach line $body {
        set name [string tolower [lindex [words_of $line] 0]]
        if {$name eq "" || [string index $name 0] in {* .}} {
            continue
        }
        if {[dict exists $names $name]} {
            error "loop: two elements of the flattened $top_cell are named $name"
        }
        dict set names $name 1
    }

    set begin [dict get $top begin]
    set end [dict get $top end]
    set lines [concat [lrange $lines 0 $begin] $body [lrange $lines $end end]]
    return [join $lines "\n"]
}

# The sides of the VG terminals of one element line of the flat top cell, as
# a list of drive and load, one for each VG node in the order they stand
proc vg_sides {words} {
    set name [lindex $words 0]
    set line [join $words]
    set kind [string tolower [string index $name 0]]
    if {$kind eq "x"} {
        lassign [instance_parts $words] nodes cell
        if {[regexp -nocase {^sky130_fd_pr__\w*[np]fet_} $cell]} {
            return [mos_sides $nodes $line]
        }
        return [load_sides $nodes]
    }
    if {$kind eq "m"} {
        if {[llength $words] < 6} {
            error "loop: garbled line on VG: $line"
        }
        return [mos_sides [lrange $words 1 4] $line]
    }
    # a controlled source drives with its output and loads with its control,
    # as a MOSFET does with its drain and gate
    if {$kind in {e g}} {
        if {![linear_source $words]} {
            error "loop: VG reaches $name, a controlled source the split does not know: $line"
        }
        set sides {}
        foreach node [lrange $words 1 4] side {drive drive load load} {
            if {[string equal -nocase $node VG]} {
                lappend sides $side
            }
        }
        return $sides
    }
    if {$kind in {c r l d q}} {
        if {[llength $words] < 3} {
            error "loop: garbled line on VG: $line"
        }
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        return [load_sides $nodes]
    }
    error "loop: VG reaches $name, an element the split does not know"
}

# drain, source and body drive VG, the gate loads it
proc mos_sides {nodes line} {
    if {[llength $nodes] != 4} {
        error "loop: garbled line on VG, a MOSFET needs four terminals: $line"
    }
    set sides {}
    foreach node $nodes index {0 1 2 3} {
        if {[string equal -nocase $node VG]} {
            lappend sides [expr {$index == 1 ? "load" : "drive"}]
        }
    }
    return $sides
}

proc load_sides {nodes} {
    set sides {}
    foreach node $nodes {
        if {[string equal -nocase $node VG]} {
            lappend sides load
        }
    }
    return $sides
}

# The netlist with its top cell flattened, VG cut inside it and the probe
# between the two sides, and how many terminals went to each side
proc split_vg {text} {
    global top_cell drive_net
    set lines [logical_lines [flatten $text]]
    set top [dict get [read_cells $lines] [string tolower $top_cell]]
    set begin [dict get $top begin]
    set end [dict get $top end]

    # each VG terminal to its side
    set driving 0
    set loaded 0
    for {set index [expr {$begin + 1}]} {$index < $end} {incr index} {
        set line [lindex $lines $index]
        set words [words_of $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] in {* .}} {
            continue
        }
        if {[lsearch -exact -nocase $words $drive_net] >= 0} {
            error "loop: the netlist already has a net $drive_net: $line"
        }
        if {[lsearch -exact -nocase [lrange $words 1 end] VG] < 0} {
            continue
        }
        set sides [vg_sides $words]
        set rewritten {}
        foreach word $words {
            if {[string equal -nocase $word VG] && [llength $sides] > 0} {
                set sides [lassign $sides side]
                if {$side eq "drive"} {
                    set word $drive_net
                    incr driving
                } else {
                    incr loaded
                }
            }
            lappend rewritten $word
        }
        lset lines $index [join $rewritten]
    }
    if {$driving + $loaded == 0} {
        error "loop: the subcircuit $top_cell holds no net VG"
    }
    if {$driving == 0} {
        error "loop: VG has no driving terminal, only $loaded loaded ones"
    }
    if {$loaded == 0} {
        error "loop: VG has no loaded terminal, only $driving driving ones"
    }

    # the probe, before the .ends
    set probe [list "* loop probe, put in by benches/bg_ua/loop.tcl" \
        "Vloop_probe VG $drive_net dc 0 ac 0" \
        "Iloop_probe 0 VG dc 0 ac 0"]
    set lines [linsert $lines $end {*}$probe]
    return [list [join $lines "\n"] $driving $loaded]
}

# the live nodes block of the static bench, unchanged
proc live_nodes {text} {
    set begin [string first "* live nodes: generated" $text]
    set end [string first "* end of live nodes" $text]
    if {$begin < 0 || $end < $begin} {
        error "loop: the static bench holds no live nodes block"
    }
    return [string range $text $begin [expr {$end + [string length "* end of live nodes"] - 1}]]
}

# The supply current and the life check of the static bench's TC loop,
# unchanged, so both benches judge life alike
proc life_check {text} {
    set begin [string first "* box TC from 27 C outward" $text]
    set end [string first "* at each temperature on its own" $text]
    if {$begin < 0 || $end < $begin} {
        error "loop: the static bench holds no TC loop"
    }
    set loop [string range $text $begin $end]
    if {![regexp -line {^\s*(let idd = .*)$} $loop -> current]} {
        error "loop: the static bench's TC loop holds no supply current"
    }
    set after [string range $loop [string first $current $loop] end]
    if {![regexp -line {^\s*(if .*v\(vref\).*)$} $after -> condition]} {
        error "loop: the static bench's TC loop holds no life check"
    }
    return [list [string trim $current] [string trim $condition]]
}

# Tian's double injection at the temperature $t of the control script. The
# 0 V source carries the voltage run and the current source the current run,
# and T(f) combines both, so that neither side's impedance needs to be far
# above the other's.
proc probe_runs {folder} {
    global drive_net
    return "    alter @v.xdut.vloop_probe\[acmag\] = 1
    alter @i.xdut.iloop_probe\[acmag\] = 0
    ac dec 20 1 10meg
    let loaded = v(xdut.vg)
    let driving = v(xdut.$drive_net)
    set voltage_plot = \$curplot
    alter @v.xdut.vloop_probe\[acmag\] = 0
    alter @i.xdut.iloop_probe\[acmag\] = 1
    ac dec 20 1 10meg
    let probe = i(v.xdut.vloop_probe)
    let voltage_gain = -{\$voltage_plot}.driving / {\$voltage_plot}.loaded
    let current_gain = probe / (1 - probe)
    let loop_gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    wrdata $folder/loop_gain_{\$t}.txt loop_gain"
}

proc deck {header cells nodes current condition folder} {
    global temperatures
    return "* bg_ua loop gain at VG
.include $header
.include $cells
Xdut vdd 0 vref ib1 ib2 ib3 ib4 ib5 bg_ua
Vdd vdd 0 dc {vdd}
Cload vref 0 2p
Vib1 ib1 0 0.9
Vib2 ib2 0 0.9
Vib3 ib3 0 0.9
Vib4 ib4 0 0.9
Vib5 ib5 0 0.9
$nodes

.control
set num_threads=1
foreach t $temperatures
  alterparam tn = \$t
  reset
  set temp = \$t
  op
  $current
  $condition
    echo \"loop: the core is dead at \$t C, so no figure is printed there\"
  else
[probe_runs $folder]
  end
end
.endc
.end
"
}

# {frequency real imaginary} rows of a T(f) table as wrdata writes it
proc read_table {text} {
    set rows {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "loop: garbled table line: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "loop: garbled table line: $line"
            }
        }
        if {[llength $rows] > 0 && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "loop: the table's frequencies do not rise at $line"
        }
        if {[lindex $fields 0] <= 0} {
            error "loop: garbled table line, the frequency is not positive: $line"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "loop: the table holds fewer than two points"
    }
    return $rows
}

# Unity-gain frequency (Hz) and phase margin (degrees) of T(f), from its one
# fall through |T| = 1
proc margin {rows} {
    set pi [expr {acos(-1)}]
    set levels {}
    set phases {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "loop: T is zero at $frequency Hz"
        }
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend levels [expr {log10($magnitude)}]
        lappend phases $phase
    }

    # A loop gain that leads at the low end is not a negative feedback loop
    # with its dominant pole, and its margin would be read on the wrong turn.
    if {[lindex $phases 0] > 0} {
        error "loop: T leads by [format %.1f [lindex $phases 0]] degrees at [lindex $rows 0 0] Hz, which is not negative feedback"
    }

    set crossings {}
    for {set index 0} {$index + 1 < [llength $rows]} {incr index} {
        set above [expr {[lindex $levels $index] >= 0}]
        if {$above != ([lindex $levels $index+1] >= 0)} {
            lappend crossings $index
        }
    }
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    if {[llength $crossings] == 0} {
        error "loop: T never crosses unity from [format %g $low] to [format %g $high] Hz (|T| from [format %.3g [expr {10 ** [lindex $levels 0]}]] to [format %.3g [expr {10 ** [lindex $levels end]}]])"
    }
    if {[llength $crossings] > 1} {
        set where {}
        foreach index $crossings {
            lappend where [format %.4g [lindex $rows $index 0]]
        }
        error "loop: T crosses unity [llength $crossings] times, near [join $where {, }] Hz"
    }
    set index [lindex $crossings 0]
    if {[lindex $levels $index] < 0} {
        error "loop: T rises through unity near [format %.4g [lindex $rows $index 0]] Hz"
    }

    # log-frequency interpolation between the two points about the crossing
    set level0 [lindex $levels $index]
    set level1 [lindex $levels $index+1]
    set fraction [expr {$level0 / ($level0 - $level1)}]
    set log0 [expr {log10([lindex $rows $index 0])}]
    set log1 [expr {log10([lindex $rows $index+1 0])}]
    set frequency [expr {10 ** ($log0 + $fraction * ($log1 - $log0))}]
    set phase0 [lindex $phases $index]
    set phase1 [lindex $phases $index+1]
    set phase [expr {$phase0 + $fraction * ($phase1 - $phase0)}]
    return [list $frequency [expr {180 + $phase}]]
}

# ngspice's own complaints, and nodesets that found no node
proc check_log {text log} {
    if {[regexp -line {^(Error|ERROR).*$|^.*simulation\(s\) aborted.*$} $text line]} {
        error "loop: ngspice reported $line, see $log"
    }
    if {[regexp -line {^Warning : Nodeset on non-existent node.*$} $text line]} {
        error "loop: ngspice reported $line, see $log"
    }
}

# The lines to print for each temperature, from the run's log and tables,
# and how many temperatures gave no figure
proc report {text folder log} {
    global temperatures
    set lines {}
    set missing 0
    foreach t $temperatures {
        if {[regexp -line "^loop: the core is dead at $t C.*$" $text refusal]} {
            lappend lines $refusal
            incr missing
            continue
        }
        set table [file join $folder loop_gain_$t.txt]
        if {![file isfile $table]} {
            error "loop: the run gave neither T(f) nor a refusal at $t C, see $log"
        }
        if {[catch {margin [read_table [read_file $table]]} result]} {
            lappend lines "$result at $t C, so no figure is printed there"
            incr missing
            continue
        }
        lassign $result frequency margin
        lappend lines "ugf_khz = [format %.6g [expr {$frequency / 1e3}]]"
        lappend lines "pm_deg = [format %.6g $margin]"
    }
    return [list $lines $missing]
}

# Prints the figures of each live temperature, and returns how many
# temperatures gave none
proc main {header netlist folder} {
    global root temperatures
    set folder [file normalize $folder]
    read_file $header
    lassign [split_vg [read_file $netlist]] cut driving loaded
    puts "loop: VG split into $driving driving and $loaded loaded terminals"
    set cells [file join $folder loop_cells.spice]
    write_file $cells $cut

    set static [read_file [file join $root benches bg_ua static.sp]]
    lassign [life_check $static] current condition
    set deck [deck $header $cells [live_nodes $static] $current $condition $folder]
    write_file [file join $folder loop.sp] $deck
    foreach t $temperatures {
        file delete [file join $folder loop_gain_$t.txt]
    }

    set log [file join $folder loop.txt]
    if {[catch {exec ngspice -b [file join $folder loop.sp] >& $log}]} {
        error "loop: ngspice failed, see $log"
    }
    set text [read_file $log]
    check_log $text $log
    lassign [report $text $folder $log] lines missing
    puts [join $lines "\n"]
    return $missing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 3} {
        lassign $argv header netlist folder
    } elseif {[info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_NETLIST)] && [info exists env(SIGNOFF_DIR)]} {
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh benches/bg_ua/loop.tcl HEADER NETLIST DIR, or run it as a signoff command"
        exit 2
    }
    if {[catch {main $header $netlist $folder} missing]} {
        puts stderr $missing
        exit 1
    }
    if {$missing > 0} {
        puts stderr "loop: no figure at $missing of [llength $temperatures] temperatures"
        exit 1
    }
}

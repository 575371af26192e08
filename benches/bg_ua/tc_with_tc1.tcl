#!/usr/bin/env tclsh
# bg_ua box TC with res_xhigh_po's temperature coefficients put back
#
# Run by signoff as the command of the tc1 bench, or by hand with
#   tclsh benches/bg_ua/tc_with_tc1.tcl HEADER NETLIST DIR
# It swaps every kit unit of the netlist for unit_tc (design/bg_ua/sizing/
# cells.spice), whose head and body carry the kit's tc1 and tc2, and runs the
# static bench's own TC loop on it.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set kit_unit sky130_fd_pr__res_xhigh_po_1p41

proc read_file {path} {
    if {![file isfile $path]} {
        error "tc1: there is no $path"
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

# The netlist with unit_tc in place of the kit unit, and how many were swapped
proc swap_units {text unit} {
    set count [regsub -all -line "^(X\\S+ \\S+ \\S+ \\S+) ${unit}( |$)" $text "\\1 unit_tc\\2" swapped]
    if {$count == 0} {
        error "tc1: the netlist holds no $unit to swap"
    }
    if {[regexp -line "^\[^*\].* ${unit}( |$)" $swapped line]} {
        error "tc1: a $unit is left after the swap: $line"
    }
    if {[regexp -line {^[^*].*sky130_fd_pr__res_xhigh_po_[0-9p]+( |$)} $swapped line]} {
        error "tc1: another res_xhigh_po width is in the netlist, and unit_tc is 1.41 um wide: $line"
    }
    return [list $swapped $count]
}

# the live nodes block of the static bench, unchanged
proc live_nodes {text} {
    set begin [string first "* live nodes: generated" $text]
    set end [string first "* end of live nodes" $text]
    if {$begin < 0 || $end < $begin} {
        error "tc1: the static bench holds no live nodes block"
    }
    return [string range $text $begin [expr {$end + [string length "* end of live nodes"] - 1}]]
}

# the static bench's TC loop, unchanged, so both benches judge life alike
proc tc_loop {text} {
    set begin [string first "* box TC from 27 C outward" $text]
    set end [string first "* at each temperature on its own" $text]
    if {$begin < 0 || $end < $begin} {
        error "tc1: the static bench holds no TC loop"
    }
    return [string trimright [string range $text $begin [expr {$end - 1}]]]
}

# tc_ppm from the log, or an error that names what went wrong
proc read_tc {text} {
    set values [regexp -all -inline -line {^tc_ppm = (\S+)$} $text]
    if {[llength $values] == 0} {
        if {[regexp -line {^static: .*$} $text refusal]} {
            error "tc1: no TC, because $refusal"
        }
        error "tc1: the log holds no tc_ppm"
    }
    if {[llength $values] != 2} {
        error "tc1: the log holds more than one tc_ppm"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "tc1: tc_ppm is not a number: $value"
    }
    return $value
}

proc deck {header netlist cells nodes loop} {
    return "* bg_ua box TC with tc1 and tc2 on every resistor unit
.include $header
.include $cells
.include $netlist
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
$loop
.endc
.end
"
}

proc main {header netlist folder} {
    global root kit_unit
    lassign [swap_units [read_file $netlist] $kit_unit] swapped count
    write_file [file join $folder tc1_cells.spice] $swapped
    set static [read_file [file join $root benches bg_ua static.sp]]
    set nodes [live_nodes $static]
    set loop [tc_loop $static]
    read_file $header
    set cells [file join $root design bg_ua sizing cells.spice]
    read_file $cells
    write_file [file join $folder tc1.sp] [deck $header [file join $folder tc1_cells.spice] $cells $nodes $loop]
    set log [file join $folder tc1.txt]
    if {[catch {exec ngspice -b [file join $folder tc1.sp] >& $log}]} {
        error "tc1: ngspice failed, see $log"
    }
    set text [read_file $log]
    if {[regexp -line {^(Error|ERROR).*$} $text line]} {
        error "tc1: ngspice reported $line, see $log"
    }
    puts "tc1: $count resistor units swapped for unit_tc"
    puts "tc_ppm = [read_tc $text]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 3} {
        lassign $argv header netlist folder
    } elseif {[info exists env(SIGNOFF_HEADER)] && [info exists env(SIGNOFF_NETLIST)] && [info exists env(SIGNOFF_DIR)]} {
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh benches/bg_ua/tc_with_tc1.tcl HEADER NETLIST DIR, or run it as a signoff command"
        exit 2
    }
    if {[catch {main $header $netlist $folder} message]} {
        puts stderr $message
        exit 1
    }
}

#!/usr/bin/env tclsh
# tc1 bench: the unit swap and the reading of its log

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bg_ua tc_with_tc1.tcl]
set cases [file join $root tests cases tc_with_tc1]

source [file join $root tests harness.tcl]

proc case {name} {
    global cases
    read_file [file join $cases $name.txt]
}

test swap_two_units {
    lassign [swap_units [case two_units] $kit_unit] swapped count
    expect {$count == 2} "swapped $count"
    expect {[regexp -all -line {^X\d+ \S+ \S+ sub unit_tc l=92.65$} $swapped] == 2} "swapped lines: $swapped"
    expect {[string match "*in a comment stays*" $swapped]} "the comment changed"
}

test swap_refuses_no_unit {
    refused {swap_units [case no_units] $kit_unit} "no sky130_fd_pr__res_xhigh_po_1p41"
}

test swap_refuses_other_width {
    refused {swap_units [case other_width] $kit_unit} "another res_xhigh_po width"
}

test tc_read {
    expect {[read_tc [case log_tc]] == 39.9253} "read [read_tc [case log_tc]]"
}

test tc_refused_names_death {
    refused {read_tc [case log_dead]} "dead at -40 C"
}

test tc_garbled_fails {
    refused {read_tc [case log_garbled]} "not a number"
}

test tc_twice_fails {
    refused {read_tc [case log_two]} "more than one"
}

test tc_cut_fails {
    refused {read_tc [case log_cut]} "no tc_ppm"
}

test nodes_block_missing_fails {
    refused {live_nodes [case bench_without_nodes]} "no live nodes block"
}

test nodes_block_of_static_bench {
    set block [live_nodes [read_file [file join $root benches bg_ua static.sp]]]
    expect {[regexp -all -line {^\.nodeset } $block] == 36} "nodesets [regexp -all -line {^\.nodeset } $block]"
}

test loop_missing_fails {
    refused {tc_loop [case bench_without_nodes]} "no TC loop"
}

test loop_of_static_bench {
    set loop [tc_loop [read_file [file join $root benches bg_ua static.sp]]]
    expect {[string match "*foreach t 27 34*" $loop]} "no temperature loop"
    expect {[string match {*echo "tc_ppm = $&tc_ppm"*} $loop]} "no tc_ppm line"
    expect {![string match "*at each temperature on its own*" $loop]} "the loop runs into the line sweep"
}

test missing_log_fails {
    refused {read_file [file join $cases no_such_log.txt]} "there is no"
}

finish

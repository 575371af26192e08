#!/usr/bin/env tclsh
# startup with a forced offset: the source in the netlist, the kit header, the bench copy and the log reader

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bg_ua startup_offset.tcl]
set cases [file join $root tests cases startup_offset]
set fixtures [file join $root tests fixtures startup_offset]
set work [file join $root build startup_offset_test]

source [file join $root tests harness.tcl]

proc case {name} {
    global cases
    read_file [file join $cases $name]
}

# a signoff header with this machine's PDK path and no comment line
proc signoff_header {name} {
    global fixtures env
    set lines [lsearch -all -inline -not -glob [split [read_file [file join $fixtures $name]] \n] {\**}]
    set text [string map [list /opt/pdk $env(PDK_ROOT)] [join $lines \n]]
    regsub -all -line {\s+$} $text {} text
    return "[string trimright $text]\n"
}

proc lines_of {text} {
    lmap line [split $text \n] {string trim $line}
}

# the offset source

test source_on_named_gate {
    set text [insert_offset [case amp.spice] XM1 VB 1.0 m1_offset_gate]
    set lines [lines_of $text]
    expect {"XM1 f1 m1_offset_gate tail VDD bg_pair" in $lines} "XM1 not moved onto the source"
    expect {"VXM1_offset m1_offset_gate VB dc 1.000000e-03" in $lines} "no source from the gate to VB"
    expect {"XM2 f2 VA tail VDD bg_pair" in $lines} "XM2 changed"
    expect {"XM10 f3 VB tail VDD bg_pair" in $lines} "XM10 changed"
    expect {[llength $lines] == [llength [lines_of [case amp.spice]]] + 1} "more than one line added"
}

test source_on_the_line_not_a_comment {
    set text "* XM1 f1 VB tail VDD bg_pair is the side that the mirror copies\n[case amp.spice]"
    set lines [lines_of [insert_offset $text XM1 VB 1.0 m1_offset_gate]]
    expect {[lindex $lines 0] eq "* XM1 f1 VB tail VDD bg_pair is the side that the mirror copies"} "comment changed"
    expect {"XM1 f1 m1_offset_gate tail VDD bg_pair" in $lines} "XM1 not moved onto the source"
}

test source_negative {
    set lines [lines_of [insert_offset [case amp.spice] XM1 VB -1.544 m1_offset_gate]]
    expect {"VXM1_offset m1_offset_gate VB dc -1.544000e-03" in $lines} "no source of -1.544 mV"
}

# ngspice on the changed netlist: the drain of each "transistor" reads its gate
test source_moves_only_that_gate {
    global work
    set folder [file join $work sign]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder cells.spice] [insert_offset [case amp.spice] XM1 VB 1.0 m1_offset_gate]
    write_file [file join $folder run.sp] "* offset sign
.include [file join $folder cells.spice]
Xamp vdd 0 va vb f1 f2 f3 amp
Vdd vdd 0 1.8
Va va 0 0.6
Vb vb 0 0.6
Rf1 f1 0 1meg
Rf2 f2 0 1meg
Rf3 f3 0 1meg
.control
set num_threads=1
op
let gate_mv = 1000 * (v(f1) - v(vb))
let other_mv = 1000 * (v(f2) - v(va))
let neighbour_mv = 1000 * (v(f3) - v(vb))
echo \"gate_mv = \$&gate_mv\"
echo \"other_mv = \$&other_mv\"
echo \"neighbour_mv = \$&neighbour_mv\"
.endc
.end
"
    set log [exec ngspice -b [file join $folder run.sp] 2>@1]
    foreach {name expected} {gate_mv 1.0 other_mv 0.0 neighbour_mv 0.0} {
        expect {[regexp -line "^$name = (\\S+)" $log -> value]} "no $name in the log"
        expect {abs($value - $expected) < 1e-3} "$name is $value, not $expected"
    }
}

test no_pair_line_fails {
    refused {insert_offset [case amp_no_pair.spice] XM1 VB 1.0 m1_offset_gate} "holds 0 lines of XM1 with its gate on VB"
}

test two_pair_lines_fail {
    refused {insert_offset [case amp_two_pairs.spice] XM1 VB 1.0 m1_offset_gate} "holds 2 lines of XM1 with its gate on VB"
}

test taken_node_fails {
    set text [string map {"Rtail tail VSS" "Rtail m1_offset_gate VSS"} [case amp.spice]]
    refused [list insert_offset $text XM1 VB 1.0 m1_offset_gate] "already has a net m1_offset_gate"
}

test empty_netlist_fails {
    refused {insert_offset "" XM1 VB 1.0 m1_offset_gate} "holds 0 lines"
}

# the kit header

test header_as_signoff_writes {
    set ours [kit_header tt 27 1.8]
    expect {$ours eq [signoff_header signoff_header_tt.spice]} "header differs from signoff's:\n$ours"
}

test header_of_sample_as_signoff_writes {
    set ours [kit_header tt 27 1.8 1]
    expect {$ours eq [signoff_header signoff_header_tt_sample_1.spice]} "sample header differs from signoff's:\n$ours"
}

test header_of_unknown_corner_fails {
    refused {kit_header nokit 27 1.8} "has no section nokit"
}

# the bench copy

test bench_copy_one_temperature {
    set text [bench_copy [read_file [file join $root benches bg_ua startup.sp]] -40]
    set lines [lines_of $text]
    expect {"foreach t -40" in $lines} "no loop over -40 C alone"
    expect {[lsearch -glob $lines {foreach t 27*}] < 0} "the loop over three temperatures is left"
    expect {{echo "va_vb_mv = $&va_vb_mv"} in $lines} "VA - VB not printed"
    expect {{echo "c1_first_v = $&c1_first_v"} in $lines} "C1 at the first point not printed"
    expect {[lsearch -glob $lines {tran 0.5u 671u*}] < [lsearch -exact $lines {let c1_first_v = v(xdut.xstart.c)[0]}]} "C1 read before the transient"
    expect {![string match {\** bg_ua startup bench*} $text]} "title line left"
    expect {[string tolower [lindex $lines end-1]] ne ".end"} ".end left"
}

test bench_without_loop_fails {
    set text [string map {"foreach t 27 125 -40" "foreach t 27"} [read_file [file join $root benches bg_ua startup.sp]]]
    refused [list bench_copy $text -40] "holds 0 lines of the temperature loop, not one"
}

test bench_with_two_transients_fails {
    set text [string map {"tran 0.5u 671u 0 1u" "tran 0.5u 671u 0 1u\n    tran 0.5u 671u 0 1u"} [read_file [file join $root benches bg_ua startup.sp]]]
    refused [list bench_copy $text -40] "holds 2 lines of the fast ramps' transient, not one"
}

test bench_without_end_fails {
    set text [string map {"\n.end\n" "\n"} [read_file [file join $root benches bg_ua startup.sp]]]
    refused [list bench_copy $text -40] "no title line or no .end"
}

# the log

test log_good {
    set figures [read_figures [case log_good.txt] log_good.txt]
    expect {[dict get $figures settle_us] eq {66.5 300}} "settle_us [dict get $figures settle_us]"
    expect {[dict get $figures va_vb_mv] == 0.0421} "va_vb_mv [dict get $figures va_vb_mv]"
    expect {[dict get $figures slow_settle_us] == 0} "slow_settle_us [dict get $figures slow_settle_us]"
}

test log_without_settle_fails {
    refused {read_figures [case log_no_settle.txt] log_no_settle.txt} "holds 0 values of settle_us, not 2"
}

test log_with_one_settle_fails {
    set text [regsub {settle_us = 66.5\n} [case log_good.txt] {}]
    refused [list read_figures $text log] "holds 1 values of settle_us, not 2"
}

test log_with_garbled_figure_fails {
    set text [string map {"c1_start_v = 0.273" "c1_start_v = 0.2.73"} [case log_good.txt]]
    refused [list read_figures $text log] "c1_start_v is not a number (0.2.73)"
}

test log_refused_fails {
    refused {read_figures [case log_refused.txt] log_refused.txt} "no live state at -40 C"
}

test log_with_error_fails {
    refused {read_figures [case log_error.txt] log_error.txt} "Error: no such vector xdut.xstart.c"
}

test log_with_c1_just_empty {
    set text [string map {"c1_first_v = 1.87976E-96" "c1_first_v = -0.0099"} [case log_good.txt]]
    expect {[dict get [read_figures $text log] c1_first_v] == -0.0099} "C1 not read"
}

test log_with_c1_charged_fails {
    set text [string map {"c1_first_v = 1.87976E-96" "c1_first_v = 0.0101"} [case log_good.txt]]
    refused [list read_figures $text log] "C1 holds 0.0101 V at the first point"
    set text [string map {"c1_first_v = 1.87976E-96" "c1_first_v = -0.0101"} [case log_good.txt]]
    refused [list read_figures $text log] "C1 holds -0.0101 V at the first point"
}

test log_without_compatibility_mode_fails {
    set text [string map {"Note: Compatibility modes selected: hs a" ""} [case log_good.txt]]
    refused [list read_figures $text log] "did not run in the kit's compatibility mode"
}

test empty_log_fails {
    refused {read_figures "" log} "compatibility mode"
}

# runs and the limit

# Decks that print the figures of log_good.txt, written as the driver
# writes its runs, so that the note of the compatibility mode comes from
# the run's own .spiceinit
proc echo_body {} {
    set lines {"R1 a 0 1" "V1 a 0 1" ".control" "op"}
    foreach line [split [case log_good.txt] \n] {
        if {[regexp {^[a-z_0-9]+ = } $line]} {
            lappend lines "echo \"$line\""
        }
    }
    lappend lines ".endc"
    return "[join $lines \n]\n"
}

test runs_read_in_pool {
    global work
    set folders {}
    foreach name {one two three} {
        set folder [file join $work pool $name]
        file delete -force $folder
        write_run $folder echo "" "" [echo_body]
        lappend folders $folder
    }
    set results [collect $folders [run_all $folders 2]]
    expect {[dict size $results] == 3} "[dict size $results] runs read"
    foreach folder $folders {
        expect {[dict get $results $folder settle_us] eq {66.5 300}} "$folder: [dict get $results $folder settle_us]"
    }
}

test failed_run_fails {
    global work
    set good [file join $work failed good]
    set bad [file join $work failed bad]
    foreach folder [list $good $bad] {
        file delete -force $folder
        write_run $folder echo "" "" [echo_body]
    }
    write_file [file join $bad cells.spice] "Xbad a b nokit_cell\n"
    refused [list collect [list $good $bad] [run_all [list $good $bad] 2]] "failed/bad"
}

test no_cores_fails {
    refused {run_all {} 0} "-j takes a count of 1 or more, not 0"
}

test limit_just_past {
    expect {[misses {a {settle_us {100 99.9}}}] == 0} "100 us counted as a miss"
    expect {[misses {a {settle_us {100.01 3}} b {settle_us {3 100.01}}}] == 2} "100.01 us not counted in both places"
}

finish

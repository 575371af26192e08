#!/usr/bin/env tclsh
# loop bench: flattening and the split of VG, the probe on a loop of known gain, and the margin reader

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bg_ua loop.tcl]
set cases [file join $root tests cases loop]
set work [file join $root build loop_test]

source [file join $root tests harness.tcl]

proc case {name} {
    global cases
    read_file [file join $cases $name]
}

# the lines of bg_ua in a cut netlist
proc top_lines {text} {
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt bg_ua } $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            lappend lines $line
            break
        }
        if {$inside} {
            lappend lines $line
        }
    }
    return $lines
}

proc expect_probe {lines} {
    expect {[lindex $lines end-2] eq "Vloop_probe VG loop_drive dc 0 ac 0"} "no voltage probe before .ends: $lines"
    expect {[lindex $lines end-1] eq "Iloop_probe 0 VG dc 0 ac 0"} "no current probe before .ends: $lines"
}

# T = gm H / (Yload + Ydriven) of toy_loop.spice at f
proc toy_gain {f sense} {
    set w [expr {2 * acos(-1) * $f}]
    set pole_real 1.0
    set pole_imaginary [expr {$w * 100e3 * 10e-12}]
    set real [expr {1 / 10e6 + 1 / 5e6}]
    set imaginary [expr {$w * 30e-12}]
    # gm / ((1 + j w R C) (Yreal + j Yimaginary))
    set denominator_real [expr {$pole_real * $real - $pole_imaginary * $imaginary}]
    set denominator_imaginary [expr {$pole_real * $imaginary + $pole_imaginary * $real}]
    set norm [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
    list [expr {$sense * 10e-6 * $denominator_real / $norm}] [expr {-$sense * 10e-6 * $denominator_imaginary / $norm}]
}

# The bench's own probe runs on toy_loop.spice; returns the table's rows
proc run_toy {name text} {
    global work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    lassign [split_vg $text] cut driving loaded
    write_file [file join $folder cells.spice] $cut
    write_file [file join $folder toy.sp] "* loop probe on a loop of known gain
.include [file join $folder cells.spice]
Xdut vdd 0 vref ib1 ib2 ib3 ib4 ib5 bg_ua
Vdd vdd 0 dc 1.8
Rvref vref 0 1meg
Rib1 ib1 0 1meg
Rib2 ib2 0 1meg
Rib3 ib3 0 1meg
Rib4 ib4 0 1meg
Rib5 ib5 0 1meg
.control
set num_threads=1
set t = 27
op
[probe_runs $folder]
.endc
.end
"
    set log [file join $folder toy.txt]
    if {[catch {exec ngspice -b [file join $folder toy.sp] >& $log}]} {
        error "ngspice failed, see $log"
    }
    check_log [read_file $log] $log
    read_table [read_file [file join $folder loop_gain_27.txt]]
}

# the unity-gain frequency and phase margin of the toy loop, by bisection
proc toy_margin {} {
    set low 1.0
    set high 1e8
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [toy_gain $middle 1] real imaginary
        if {hypot($real, $imaginary) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [toy_gain $low 1] real imaginary
    list $low [expr {180 + atan2($imaginary, $real) * 180 / acos(-1)}]
}

# flattening

# the lines of bg_ua in a cut netlist, in order of name
proc sorted_top {text} {
    lsort [lrange [top_lines $text] 1 end]
}

test flatten_hierarchical {
    set lines [top_lines [flatten [case hierarchical.spice]]]
    foreach line {
        "xamp.xmpa.x1 xamp.vbn VG xamp.xmpa.f VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20"
        "xamp.xml2 VG xamp.x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20"
        "c.xamp.c0 VG VSS 3.1f"
        "c.xstart.c2 xstart.c1 0 1f"
        "xbias.xb1 IB1 xbias.ref VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=12.5"
    } {
        expect {$line in $lines} "missing: $line"
    }
    expect {[llength $lines] == 32} "[llength $lines] lines"
}

test flatten_matches_flat_copy {
    set flat [lrange [top_lines [flatten [case hierarchical_flat.spice]]] 1 end]
    set expanded [lrange [top_lines [flatten [case hierarchical.spice]]] 1 end]
    expect {[lsort $expanded] eq [lsort $flat]} "not in the flat copy: [lmap line $expanded {if {$line in $flat} continue; set line}]"
}

test flatten_keeps_flat_netlist {
    set text [case flat.spice]
    expect {[flatten $text] eq [join [logical_lines $text] "\n"]} "flat netlist changed"
}

test flatten_keeps_globals {
    set text [string map {"C2 c1 0 1f" "C2 c1 sub 1f" ".subckt bg_ua " ".global SUB\n.subckt bg_ua "} [case hierarchical.spice]]
    expect {"c.xstart.c2 xstart.c1 sub 1f" in [top_lines [flatten $text]]} "global net renamed"
}

test flatten_refuses_unknown_cell {
    set text [string map {"Xbias " "Xrelease VDD VSS VG VA bg_ua_release\nXbias "} [case hierarchical.spice]]
    refused [list flatten $text] "Xrelease is an instance of bg_ua_release, which is neither defined in the netlist nor a kit cell"
}

test flatten_refuses_unknown_cell_inside {
    set text [string map {"XMNB vbn vbn VSS VSS sky130_fd_pr__nfet_01v8" "XMNB vbn vbn VSS VSS nokit__nfet_01v8"} [case hierarchical.spice]]
    refused [list flatten $text] "xamp.xmnb is an instance of nokit__nfet_01v8, which is neither defined"
}

test flatten_refuses_extra_node {
    set text [string map {"Xstart VDD VSS VG bg_ua_start" "Xstart VDD VSS VG VA bg_ua_start"} [case hierarchical.spice]]
    refused [list flatten $text] "Xstart passes 4 nodes to bg_ua_start, which has 3 ports"
}

test flatten_refuses_missing_node {
    set text [string map {"XMPA vbn VG sa VDD unit_p" "XMPA vbn VG sa unit_p"} [case hierarchical.spice]]
    refused [list flatten $text] "xamp.xmpa passes 3 nodes to unit_p, which has 4 ports"
}

test flatten_refuses_parameters {
    set text [string map {"VG VA VB bg_ua_amp" "VG VA VB bg_ua_amp m=2"} [case hierarchical.spice]]
    refused [list flatten $text] "Xamp passes parameters (m=2) to bg_ua_amp, a subcircuit of the netlist"
}

test flatten_refuses_parameters_inside {
    set text [string map {"XMPK k VG sk VDD unit_p" "XMPK k VG sk VDD unit_p w=2"} [case hierarchical.spice]]
    refused [list flatten $text] "xstart.xmpk passes parameters (w=2) to unit_p"
}

test flatten_refuses_subcircuit_parameters {
    set text [string map {".subckt unit_p d g s b" ".subckt unit_p d g s b w=19.995"} [case hierarchical.spice]]
    refused [list flatten $text] "the subcircuit unit_p takes parameters (w=19.995)"
}

test flatten_refuses_recursion {
    set text [string map {
        "XQ2 VSS" "Xagain VDD VSS VG bg_ua_start\nXQ2 VSS"
        "C2 c1 0 1f" "C2 c1 0 1f\nXback VDD VSS VG VG VG VG VG bg_ua_core"
    } [case hierarchical.spice]]
    refused [list flatten $text] "recursion loop at xcore.xagain.xback, bg_ua_core to bg_ua_start to bg_ua_core"
}

test flatten_refuses_self_instance {
    set text [string map {"X1 d g f b" "Xself d g f b unit_p\nX1 d g f b"} [case hierarchical.spice]]
    refused [list flatten $text] "recursion loop at xcore.xmp1.xself, unit_p to unit_p"
}

test flatten_refuses_top_cell_inside {
    set text [string map {"XB1 IB1" "Xtop VDD VSS VG IB1 IB2 IB3 IB4 IB5 bg_ua\nXB1 IB1"} [case hierarchical.spice]]
    refused [list flatten $text] "recursion loop at xbias.xtop, bg_ua to bg_ua_bias to bg_ua"
}

test flatten_refuses_twice_defined {
    set text "[case hierarchical.spice]\n.subckt unit_p d g s b\n.ends unit_p\n"
    refused [list flatten $text] "defines the subcircuit unit_p twice"
}

test flatten_refuses_twice_defined_top {
    set text "[case hierarchical.spice]\n.subckt BG_UA VDD VSS\n.ends\n"
    refused [list flatten $text] "defines the subcircuit BG_UA twice"
}

test flatten_refuses_same_name {
    set text [string map {"XMS VG ms" "XMPK VG ms"} [case hierarchical.spice]]
    refused [list flatten $text] "two elements of the subcircuit bg_ua_start are named XMPK"
}

test flatten_refuses_same_flat_name {
    set text [string map {"Xstart VDD" "xamp.xml2 VDD VG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\nXstart VDD"} [case hierarchical.spice]]
    refused [list flatten $text] "two elements of the flattened bg_ua are named xamp.xml2"
}

test flatten_refuses_dot_line_inside {
    set text [string map {"XQ1 VSS" ".param unit=1\nXQ1 VSS"} [case hierarchical.spice]]
    refused [list flatten $text] "the subcircuit bg_ua_core holds a line the flattening cannot carry: .param unit=1"
}

test flatten_refuses_unknown_element_inside {
    set text [string map {"C0 VG VSS 3.1f" "Q0 VG VSS VDD pnp"} [case hierarchical.spice]]
    refused [list flatten $text] "does not know the terminals of Q0"
}

test flatten_refuses_polynomial_source {
    set text [string map {"C0 VG VSS 3.1f" "E0 VG VSS poly(1) VA VSS 0 1"} [case hierarchical.spice]]
    refused [list flatten $text] "only linear controlled sources"
}

test flatten_refuses_nested_definition {
    set text [string map {"XQ1 VSS" ".subckt inner a\n.ends inner\nXQ1 VSS"} [case hierarchical.spice]]
    refused [list flatten $text] "a subcircuit opens inside bg_ua_core"
}

# split of VG

# The schematic and its flat copy must cut alike: the bias copy's gate in
# the amplifier loads VG, which a split by block put on the driving side.
test split_hierarchical {
    lassign [split_vg [case hierarchical.spice]] cut driving loaded
    lassign [split_vg [case hierarchical_flat.spice]] flat_cut flat_driving flat_loaded
    expect {$driving == 3 && $loaded == 12} "split $driving and $loaded"
    expect {$flat_driving == $driving && $flat_loaded == $loaded} "flat copy split $flat_driving and $flat_loaded"
    set lines [top_lines $cut]
    foreach line {
        "xamp.xmpa.x0 xamp.xmpa.f VG xamp.sa VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20"
        "xamp.xmc2 loop_drive xamp.vbn xamp.f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=10"
        "xamp.xml2 loop_drive xamp.x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20"
        "xamp.xcc VDD VG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=14"
        "xstart.xms loop_drive xstart.ms VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4"
        "xstart.xmpk.x1 xstart.k VG xstart.xmpk.f VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20"
    } {
        expect {$line in $lines} "missing: $line"
    }
    expect {[sorted_top $cut] eq [sorted_top $flat_cut]} "the two cuts differ"
    expect_probe $lines
}

test split_flat {
    lassign [split_vg [case flat.spice]] cut driving loaded
    expect {$driving == 3 && $loaded == 6} "split $driving and $loaded"
    set lines [top_lines $cut]
    foreach line {
        "X0 loop_drive xamp_x1 xamp_l2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20"
        "X1 loop_drive xamp_vcn xamp_f2 VSS sky130_fd_pr__nfet_01v8 w=5 l=10"
        "X2 loop_drive xstart_ms VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4"
        "X3 VA VG xcore_s1 VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20"
        "X4 VB VG xcore_s2 VDD sky130_fd_pr__pfet_01v8_lvt w=19.995 l=20"
        "X5 VDD vg VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=14"
        "C0 VG VSS 3.1f"
        "C1 VG VDD 0.8f"
    } {
        expect {$line in $lines} "missing: $line"
    }
    expect_probe $lines
}

test split_controlled_source {
    set text [string map {"C1 VG VDD 0.8f" "G1 VDD VG VG VSS 1u"} [case flat.spice]]
    lassign [split_vg $text] cut driving loaded
    expect {$driving == 4 && $loaded == 6} "split $driving and $loaded"
    expect {"G1 VDD loop_drive VG VSS 1u" in [top_lines $cut]} "G1 not split at its output"
}

test split_refuses_polynomial_source {
    set text [string map {"C0 VG VSS 3.1f" "E0 VG VSS poly(1) VA VSS 0 1"} [case flat.spice]]
    refused [list split_vg $text] "VG reaches E0, a controlled source the split does not know"
}

test split_refuses_no_driver {
    set text [string map {"Xamp VDD VSS VG" "Xamp VDD VSS vg_amp" "Xstart VDD VSS VG" "Xstart VDD VSS vg_amp"} [case hierarchical.spice]]
    refused [list split_vg $text] "no driving terminal, only 6 loaded"
}

test split_refuses_no_load {
    refused {split_vg [case no_load.spice]} "no loaded terminal, only 2 driving"
}

test split_refuses_unknown_kind {
    set text [string map {"C0 VG VSS 3.1f" "V0 VG VSS 0"} [case hierarchical.spice]]
    refused [list split_vg $text] "v.xamp.v0, an element the split does not know"
}

test split_refuses_unknown_element {
    set text [string map {"C0 VG VSS 3.1f" "V0 VG VSS 0"} [case flat.spice]]
    refused [list split_vg $text] "V0, an element the split does not know"
}

test split_refuses_no_vg {
    set text [string map {"VSS VG " "VSS gate "} [case hierarchical.spice]]
    refused [list split_vg $text] "holds no net VG"
}

test split_refuses_garbled_line {
    refused {split_vg [case garbled.spice]} "garbled line on VG, a MOSFET needs four terminals"
}

test split_refuses_no_top_cell {
    set text [string map {".subckt bg_ua " ".subckt bg_ub "} [case hierarchical.spice]]
    refused [list split_vg $text] "no subcircuit bg_ua"
}

test split_refuses_no_ends {
    set text [string map {".ends bg_ua\n" ""} [case hierarchical.spice]]
    refused [list split_vg $text] "the subcircuit bg_ua has no .ends"
}

test split_refuses_taken_name {
    set text [string map {"VA VB VE2 VREF bg_ua_core" "VA loop_drive VE2 VREF bg_ua_core"} [case hierarchical.spice]]
    refused [list split_vg $text] "already has a net loop_drive"
}

test split_refuses_leading_continuation {
    refused {split_vg "+ VG\n[case flat.spice]"} "opens with a continuation line"
}

test missing_netlist_fails {
    refused {read_file [file join $cases no_such.spice]} "there is no"
}

# margin reader

test margin_46_degrees {
    lassign [margin [read_table [case pm46.txt]]] frequency phase
    expect {abs($phase - 46.0) < 0.05} "margin $phase"
    expect {abs($frequency / 7183.714178 - 1) < 1e-3} "unity gain at $frequency Hz"
}

test margin_44_degrees {
    lassign [margin [read_table [case pm44.txt]]] frequency phase
    expect {abs($phase - 44.0) < 0.05} "margin $phase"
    expect {abs($frequency / 6936.198480 - 1) < 1e-3} "unity gain at $frequency Hz"
}

test margin_refuses_no_crossing {
    refused {margin [read_table [case no_crossing.txt]]} "never crosses unity"
}

test margin_refuses_two_crossings {
    refused {margin [read_table [case two_crossings.txt]]} "crosses unity 2 times"
}

test margin_refuses_leading_gain {
    set rows {}
    foreach row [read_table [case pm46.txt]] {
        lassign $row frequency real imaginary
        lappend rows [list $frequency [expr {-$real}] [expr {-$imaginary}]]
    }
    refused [list margin $rows] "which is not negative feedback"
}

# 1 / T with the phase of T
test margin_refuses_rising_gain {
    set rows {}
    foreach row [read_table [case pm46.txt]] {
        lassign $row frequency real imaginary
        set norm [expr {$real ** 2 + $imaginary ** 2}]
        lappend rows [list $frequency [expr {$real / $norm}] [expr {$imaginary / $norm}]]
    }
    refused [list margin $rows] "rises through unity"
}

test table_refuses_garbled_line {
    refused {read_table [case garbled_table.txt]} "garbled table line: 8.9125093813e+03"
}

test table_refuses_one_point {
    refused {read_table " 1.0e+00 1.0e+03 -1.0e+01"} "fewer than two points"
}

test table_refuses_falling_frequency {
    refused {read_table " 2.0e+00 1.0e+03 -1.0e+01\n 1.0e+00 1.0e+03 -1.0e+01"} "do not rise"
}

# probe on a loop of known gain

test probe_on_known_loop {
    set rows [run_toy known [case toy_loop.spice]]
    expect {[llength $rows] == 141} "[llength $rows] points"
    set worst 0
    foreach row $rows {
        lassign $row frequency real imaginary
        lassign [toy_gain $frequency 1] exact_real exact_imaginary
        set error [expr {hypot($real - $exact_real, $imaginary - $exact_imaginary) / hypot($exact_real, $exact_imaginary)}]
        set worst [expr {max($worst, $error)}]
    }
    expect {$worst < 1e-6} "T off by $worst"
    lassign [margin $rows] frequency phase
    lassign [toy_margin] exact_frequency exact_phase
    expect {abs($frequency / $exact_frequency - 1) < 1e-3} "unity gain at $frequency Hz against $exact_frequency Hz"
    expect {abs($phase - $exact_phase) < 0.05} "margin $phase against $exact_phase"
}

test probe_refuses_positive_feedback {
    set rows [run_toy positive [string map {"VB 0 -50" "VB 0 50"} [case toy_loop.spice]]]
    lassign [lindex $rows 0] frequency real imaginary
    lassign [toy_gain $frequency -1] exact_real exact_imaginary
    expect {abs($real / $exact_real - 1) < 1e-6} "T at 1 Hz is $real, not $exact_real"
    refused [list margin $rows] "which is not negative feedback"
}

# log and report

test report_refusal_and_figures {
    set folder [file join $work report]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases pm46.txt] [file join $folder loop_gain_27.txt]
    file copy [file join $cases two_crossings.txt] [file join $folder loop_gain_125.txt]
    set log "loop: the core is dead at -40 C, so no figure is printed there\n"
    lassign [report $log $folder log] lines missing
    expect {$missing == 2} "missing $missing"
    expect {[llength $lines] == 4} "lines $lines"
    expect {[string match "ugf_khz = 7.18*" [lindex $lines 0]]} "line [lindex $lines 0]"
    expect {[string match "pm_deg = 46.0*" [lindex $lines 1]]} "line [lindex $lines 1]"
    expect {[string match "*crosses unity 2 times*at 125 C, so no figure*" [lindex $lines 2]]} "line [lindex $lines 2]"
    expect {[string match "*dead at -40 C*" [lindex $lines 3]]} "line [lindex $lines 3]"
}

test report_refuses_no_outcome {
    set folder [file join $work report_empty]
    file delete -force $folder
    file mkdir $folder
    refused [list report "" $folder log] "neither T(f) nor a refusal at 27 C"
}

test log_refuses_lost_nodeset {
    refused {check_log "Warning : Nodeset on non-existent node - xdut.xamp.vbn, ignored\n" log} "Nodeset on non-existent node"
}

test log_refuses_error {
    refused {check_log "Error: no such vector loop_drive\n" log} "ngspice reported Error"
}

# what the bench takes from the static bench

test life_check_of_static_bench {
    lassign [life_check [read_file [file join $root benches bg_ua static.sp]]] current condition
    expect {[string match "let idd = -i(vdd)*" $current]} "supply current: $current"
    expect {[string match "if (v(vref) < *" $condition]} "condition: $condition"
    expect {[string match "*(idd < 1e-6)*" $condition]} "condition: $condition"
    expect {[string match "*(abs(v(xdut.VA) - v(xdut.VB)) > 5e-3)*" $condition]} "condition: $condition"
}

test life_check_missing_fails {
    refused {life_check "* box TC from 27 C outward\n  op\n* at each temperature on its own\n"} "holds no supply current"
}

test live_nodes_of_static_bench {
    set block [live_nodes [read_file [file join $root benches bg_ua static.sp]]]
    expect {[regexp -line {^\.nodeset v\(xdut\.VG\)=} $block]} "no nodeset on VG"
}

finish

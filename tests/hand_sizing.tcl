#!/usr/bin/env tclsh
# bg_ua hand sizing: hand figures, parsers, the R1 pick and one simulated PTAT point

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design bg_ua hand_sizing.tcl]
set cases [file join $root tests cases hand_sizing]
set scratch [file join $root build sizing tests]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

proc case_text {name} {
    global cases
    hand_sizing::read_output [file join $cases $name]
}

# hand figures

# 2.2 / 0.086 = 25.581
test m_by_hand {
    set m [hand_sizing::hand_m]
    expect {abs($m - 25.581) < 0.001} "m $m"
    expect {[format %.1f $m] eq "25.6"} "m rounds to [format %.1f $m]"
}

# (0.6 / 300) / (8.617333e-5 * ln 100) = 0.002 / 3.96838e-4 = 5.040
test paper_ratio_by_hand {
    set ratio [hand_sizing::paper_ratio]
    expect {abs($ratio - 5.040) < 0.001} "R2/R1 $ratio"
    expect {round($ratio) == 5} "R2/R1 rounds to [expr {round($ratio)}]"
}

# 25.581 / ln 24 = 25.581 / 3.17805 = 8.0493
test r1_over_r0_by_hand {
    set ratio [hand_sizing::r1_over_r0 [hand_sizing::hand_m] 24]
    expect {abs($ratio - 8.0493) < 0.0005} "R1/R0 $ratio"
}

# doc/res_segment.md gives 141.851 kohm for 1.41 by 96 um
test unit_resistance_by_hand {
    set resistance [hand_sizing::unit_resistance 1.41 96]
    expect {abs($resistance - 141851) < 1} "R $resistance"
    set length [hand_sizing::length_for 1.41 $resistance]
    expect {abs($length - 96) < 1e-9} "length back $length"
}

# 1 / (1 - 2.47e-3 * 98) = 1 / 0.75794 = 1.31937
test tc_current_factor_by_hand {
    set factor [hand_sizing::tc_current_factor 125]
    expect {abs($factor - 1.31937) < 1e-5} "factor $factor"
    expect {[hand_sizing::tc_current_factor 27] == 1.0} "not 1 at 27 C"
}

# 0.93 + 0.62 + 0.52 + 0 + 0.10 + 1.04 = 3.21 uA, flat to 125 C, then
# times 1/(1 - 2.47e-3 x 98) = 1.31937, so 4.2352 uA
test supply_at_125_by_hand {
    set total [lindex [hand_sizing::supply_rows 1.0] end]
    expect {abs([lindex $total 1] - 3.21) < 1e-9} "27 C total [lindex $total 1]"
    expect {abs([lindex $total 3] - 4.2352) < 0.0005} "125 C total [lindex $total 3]"
}

# {0.7 0.701 0.6995}: 1.5 mV over a mean of 0.7001667 V and 165 C
test box_tc_by_hand {
    set tc [hand_sizing::box_tc {0.7 0.701 0.6995}]
    expect {abs($tc - 12.9839) < 0.0005} "TC $tc"
    set reversed [hand_sizing::box_tc {0.6995 0.701 0.7}]
    expect {abs($reversed - $tc) < 1e-9} "TC $reversed in the other order"
    refused {hand_sizing::box_tc {0.7}} "two values"
}

test dead_core_fails {
    hand_sizing::check_live flat_29 {27 125 -40} {0.63 0.43 0.31} {1.5e-7 2e-7 0.6e-7}
    refused {hand_sizing::check_live flat_29 {27 125 -40} {0.63 0.43 0.29} {1.5e-7 2e-7 1.2e-7}} "zero-current state at -40 C"
    refused {hand_sizing::check_live flat_29 {27 125 -40} {0.63 0.43 0.76} {1.5e-7 2e-7 0.4e-7}} "zero-current state at -40 C"
    refused {hand_sizing::check_live flat_29 {27 125 -40} {0.63 0.43} {1.5e-7 2e-7}} "2 and 2 values for 3"
}

# 0.1 mV of VT over 0.3 V plus 1/20 V, and 0.2 % of R times 0.3 / 0.35
test degenerated_by_hand {
    set sigma [hand_sizing::degenerated 1e-4 0.002 20.0 0.3]
    set hand [expr {sqrt((1e-4 / 0.35) ** 2 + (0.002 * 0.3 / 0.35) ** 2)}]
    expect {abs($sigma - $hand) < 1e-12} "sigma $sigma against $hand"
}

# the pick

test pick_least_worse_both_orders {
    set rows {{28 40.0 20.0} {29 30.0 35.0}}
    expect {[hand_sizing::pick_count $rows 60] == 29} "rising order"
    expect {[hand_sizing::pick_count [lreverse $rows] 60] == 29} "falling order"
}

# The worse of the two TCs decides, not the better one.
test pick_by_worse_of_two {
    set rows {{28 10.0 50.0} {29 30.0 35.0}}
    expect {[hand_sizing::pick_count $rows 60] == 29} "rising order"
    expect {[hand_sizing::pick_count [lreverse $rows] 60] == 29} "falling order"
    set swapped {{28 50.0 10.0} {29 35.0 30.0}}
    expect {[hand_sizing::pick_count $swapped 60] == 29} "columns swapped"
}

test pick_past_limit_fails {
    refused {hand_sizing::pick_count {{29 60.001 10.0}} 60} "no R1 count meets"
    refused {hand_sizing::pick_count {{29 10.0 60.001}} 60} "no R1 count meets"
    expect {[hand_sizing::pick_count {{29 60.0 10.0}} 60] == 29} "60.0 is not a pick"
    expect {[hand_sizing::pick_count {{28 60.001 1.0} {29 59.0 59.5}} 60] == 29} "picked past the limit"
}

test pick_without_tc_fails {
    refused {hand_sizing::pick_count {{29 {} 10.0}} 60} "has no TC"
}

test r2_choice {
    expect {[hand_sizing::choose_r2 [expr {0.6818705 / 16}] {0.67 0.72}] == 16} "16 units"
    refused {hand_sizing::choose_r2 0.3 {0.67 0.72}} "no R2 count"
}

# parsers

test missing_output_fails {
    refused {case_text no_such_output.txt} "no ngspice output"
}

test empty_output_fails {
    refused {hand_sizing::parse_table [case_text empty.txt] empty.txt} "holds no ngspice output"
    refused {hand_sizing::parse_values [case_text empty.txt] empty.txt} "holds no ngspice output"
}

test garbled_table_fails {
    refused {hand_sizing::parse_table [case_text garbled_table.txt] garbled_table.txt} "not a number"
}

test cut_table_fails {
    refused {hand_sizing::parse_table [case_text cut_table.txt] cut_table.txt} "row 4 has 3 fields for 5 names"
}

test garbled_values_fail {
    refused {hand_sizing::parse_values [case_text garbled_values.txt] garbled_values.txt} "unparsed value"
}

test cut_values_fail {
    refused {hand_sizing::parse_values [case_text cut_values.txt] cut_values.txt} "no value in"
}

test ngspice_error_fails {
    refused {hand_sizing::parse_values [case_text error_values.txt] error_values.txt} "ngspice reported"
}

test table_parses {
    set table [hand_sizing::parse_table [case_text pnp_op_three.txt] pnp_op_three.txt]
    set rows [hand_sizing::rows_at $table temp-sweep {-40 27 125} pnp_op_three.txt]
    expect {$rows eq {0 1 2}} "rows $rows"
    expect {[lindex [dict get $table v(e1)] 1] == 0.630010199} "VEB1 at 27 C"
    refused {hand_sizing::rows_at $table temp-sweep {85} pnp_op_three.txt} "no point at 85"
    refused {hand_sizing::column $table v(e3) pnp_op_three.txt} "no column v(e3)"
}

test values_parse {
    set values [hand_sizing::parse_values [case_text weights_nominal.txt] weights_nominal.txt]
    expect {[hand_sizing::value $values nominal vref_nominal x] == 0.6818704853441} "VREF"
    refused {hand_sizing::value $values nominal vref_mp1_up x} "no value for vref_mp1_up"
    refused {hand_sizing::value $values raised vref_nominal x} "no pass raised"
}

# sizes and the generated file

test sizes_pass_checks {
    hand_sizing::check_sizes $hand_sizing::sizes
}

test size_off_grid_fails {
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes mp_w 40.0]} "off the 0.005 um grid"
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes bias_stack 3]} "off the 0.005 um grid"
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes mp_stack 1]} "past the kit's 20.2 um bins"
}

test gate_just_past_longest_fails {
    hand_sizing::check_sizes [dict replace $hand_sizing::sizes load_l 20.2]
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes load_l 20.205]} "past the kit's 20.2 um bins"
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes tail_l 20.205]} "past the kit's 20.2 um bins"
}

# The tap must leave R1a's top string at least one unit.
test r1_tap_below_r1 {
    hand_sizing::check_sizes [dict replace $hand_sizing::sizes r1_units 29 r1_tap_units 28]
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes r1_units 29 r1_tap_units 29]} "not fewer than the 29 units"
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes r1_units 29 r1_tap_units 30]} "not fewer than the 29 units"
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes r1_units 4]} "not fewer than the 4 units"
}

test r1_tap_missing_or_garbled_fails {
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes r1_tap_units {}]} "not a positive number"
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes r1_tap_units four]} "not a positive number"
    refused {hand_sizing::check_sizes [dict replace $hand_sizing::sizes r1_tap_units 0]} "not a positive number"
    refused {hand_sizing::check_sizes [dict remove $hand_sizing::sizes r1_tap_units]} "r1_tap_units"
}

set sizing_keys {n_pnp res_w res_l r0_units r1_units r1_tap_units r2_units rs_units rn_units rc_units rl_units
    rx_units rx_parallel floor_units mp_w mp_l mp_stack pair_w pair_l pair_stack pair_fingers
    tail_w tail_l tail_stack tail_fingers tail_diode_fingers load_w load_l load_stack load_fingers
    sink_w sink_l sink_stack casc_w casc_l casc_stack casc_fingers bias_w bias_l bias_stack}

# A generated sizing file: the generator's line, then one set line a key.
proc check_sizing_file {path} {
    global sizing_keys
    set lines [split [string trimright [hand_sizing::read_output $path] \n] \n]
    expect {[string match "# Generated by design/bg_ua/hand_sizing.tcl*do not edit*" [lindex $lines 0]]} "first line [lindex $lines 0]"
    set written [lmap line [lrange $lines 1 end] {
        if {![regexp {^set (\w+) (\S+)$} $line -> key value]} {
            error "line \"$line\""
        }
        set key
    }]
    expect {[join $written] eq [join $sizing_keys]} "keys $written"
}

test sizing_file_keys {
    set path [file join $scratch sizing.tcl]
    hand_sizing::write_sizing $path [dict replace $hand_sizing::sizes r1_units 29 r2_units 16]
    check_sizing_file $path
    set status [catch {exec tclsh [file join $::root design bg_ua parts.tcl] $path [file join $scratch parts.spice]} message]
    expect {$status == 0} "parts.tcl: $message"
    refused {hand_sizing::write_sizing [file join $scratch unsized.tcl] $hand_sizing::sizes} "no value for r1_units"
}

test committed_sizing_file {
    check_sizing_file $hand_sizing::sizing_file
}

proc parts_from {name sizes} {
    global scratch
    set path [file join $scratch $name.tcl]
    hand_sizing::write_sizing $path $sizes
    exec tclsh [file join $::root design bg_ua parts.tcl] $path [file join $scratch $name.spice]
}

test parts_refuse_bad_sizing {
    set sizes [dict replace $hand_sizing::sizes r1_units 29 r2_units 16]
    refused {parts_from tap_all [dict replace $sizes r1_tap_units 29]} "bg_r1_top needs at least one unit"
    refused {parts_from no_floor [dict remove $sizes floor_units]} "floor_units"
    refused {parts_from no_parallel [dict replace $sizes rx_parallel 0]} "bg_rx needs at least one unit"
}

# Each new string against R0 (4 units) in ngspice at tt, 27 C, with about
# 0.1 V a unit across each so that the units' voltage coefficient stays
# small: RX is 3 + 1/4 units, R1a's top 25, its tap 4, the floor 16. One
# unit more or less, or three units in parallel instead of four, moves a
# ratio by 2.5 % or more.
test parts_strings_against_r0 {
    global scratch
    set sizes [dict replace $hand_sizing::sizes r1_units 29 r2_units 16]
    parts_from strings $sizes
    set folder [file join $scratch strings]
    file mkdir $folder
    set expected {r0 4 rx 3.25 r1_top 25 r1_tap 4 rfloor 16}
    set lines [list "* parts strings against R0" ".lib [hand_sizing::pdk_library] tt" \
        ".include [file join $scratch strings.spice]" ".temp 27"]
    foreach {name units} $expected {
        lappend lines "V$name top_$name 0 [expr {0.1 * $units}]" "X$name top_$name 0 0 bg_$name"
    }
    lappend lines .control "set num_threads=1" op "echo pass strings"
    foreach {name units} $expected {
        lappend lines "print i(v$name)"
    }
    lappend lines .endc .end
    hand_sizing::write_file [file join $folder strings.sp] [join $lines \n]\n
    set status [catch {exec ngspice -b [file join $folder strings.sp] 2>@1} log]
    expect {$status == 0} "ngspice: $log"
    set values [hand_sizing::parse_values $log strings.sp]
    set r0 [expr {0.4 / [hand_sizing::value $values strings i(vr0) strings.sp]}]
    foreach {name units} $expected {
        set ratio [expr {0.1 * $units / [hand_sizing::value $values strings i(v$name) strings.sp] / $r0}]
        expect {abs($ratio * 4 / $units - 1) < 0.005} "$name is [format %.4f [expr {4 * $ratio}]] units, not $units"
    }
}

# ngspice

test no_ngspice_fails {
    global env
    set path $env(PATH)
    set env(PATH) [file join $scratch empty]
    array unset ::auto_execs
    set status [catch {hand_sizing::run_ngspice pnp_op.sp [file join $scratch no_ngspice]} message]
    set env(PATH) $path
    array unset ::auto_execs
    expect {$status && [string match "*not on PATH*" $message]} "status $status: $message"
}

test missing_deck_fails {
    refused {hand_sizing::run_ngspice no_such_deck.sp [file join $scratch no_deck]} "no deck"
}

# The PTAT current the script predicts from the PNP operating points and one
# unit, against the current through R0 in a simulated core at 27 C. Twice
# the prediction must fail, so a factor of 2 can't pass.
test ptat_against_core {
    set folder [file join $scratch ptat]
    set points [hand_sizing::operating_points $folder]
    set unit [dict get $points r_unit 27]
    set hand [hand_sizing::ptat_current [dict get $points e1 27] [dict get $points e2 27] $unit 4]
    set search [hand_sizing::search $folder $points $unit {29}]
    set simulated [dict get $search results flat_29 ptat27]
    hand_sizing::check_ptat $hand $simulated 0.05
    refused {hand_sizing::check_ptat [expr {2 * $hand}] $simulated 0.05} "from the core's"
    refused {hand_sizing::check_ptat [expr {$hand / 2}] $simulated 0.05} "from the core's"
    refused {hand_sizing::check_ptat $hand 0 0.05} "simulated PTAT current is 0"
}

finish

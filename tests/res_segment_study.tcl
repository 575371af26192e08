#!/usr/bin/env tclsh
# res_segment study: parser, statistics, limits and the kit's model lines

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches coign res_segment_study.tcl]
set cases [file join $root tests cases res_segment]
set scratch [file join $root build res_segment tests]

source [file join $root tests harness.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc read_case {name} {
    global cases
    res_segment::read_text [file join $cases $name]
}

proc kit_text {name} {
    res_segment::read_text [res_segment::pdk_file libs.tech combined {*}[file split $name]]
}

# parser

test forty_values_pass {
    set values [res_segment::parse_output [read_case forty.txt]]
    set row [res_segment::figures $values 0.35 10 40]
    expect {[near [dict get $row nominal] 73546.399249]} "nominal [dict get $row nominal]"
    expect {abs([dict get $row sigma] - 0.0247) < 0.001} "sigma [dict get $row sigma]"
}

test garbled_line_fails {
    refused {res_segment::parse_output [read_case garbled.txt]} "unparsed line"
}

test missing_value_fails {
    refused {res_segment::parse_output [read_case missing_value.txt]} "no value"
}

test nan_fails {
    refused {res_segment::parse_output [read_case nan.txt]} "not a finite number"
}

test thirty_nine_values_fail {
    set values [res_segment::parse_output [read_case thirty_nine.txt]]
    refused {res_segment::figures $values 0.35 10 40} "39 sample values"
}

test forty_one_values_fail {
    set text "[read_case forty.txt]sample_w0p35_l10_41 = 7.4012345678e+04\n"
    set values [res_segment::parse_output $text]
    refused {res_segment::figures $values 0.35 10 40} "41 sample values"
}

test sample_printed_twice_fails {
    set text "[read_case forty.txt]sample_w0p35_l10_5 = 7.4012345678e+04\n"
    refused {res_segment::parse_output $text} "printed twice"
}

test size_absent_fails {
    set values [res_segment::parse_output [read_case forty.txt]]
    refused {res_segment::figures $values 1.41 96 40} "no nominal values for w1p41_l96"
}

test ngspice_error_fails {
    refused {res_segment::parse_output "Error: no such vector sample_w0p35_l10_1"} "ngspice reported"
}

# deck

test deck_settings {
    set settings [res_segment::deck_settings $res_segment::deck]
    expect {[dict get $settings corner] eq "tt"} "corner [dict get $settings corner]"
    expect {[string is integer -strict [dict get $settings seed]]} "seed [dict get $settings seed]"
}

test seed_missing_fails {
    refused {res_segment::deck_settings [file join $cases no_seed.sp]} "no fixed seed"
}

test older_model_set_fails {
    refused {res_segment::deck_settings [file join $cases older_models.sp]} "not the combined model set"
}

# statistics

# {2 4 4 4 5 5 7 9}: mean 5, squared deviations add to 32, sigma sqrt(32 / 7)
test mean_sigma_by_hand {
    set values {2 4 4 4 5 5 7 9}
    expect {[near [res_segment::mean $values] 5.0]} "mean [res_segment::mean $values]"
    expect {[near [res_segment::sigma $values] 2.1380899353]} "sigma [res_segment::sigma $values]"
}

test sigma_of_one_value_fails {
    refused {res_segment::sigma {5.0}} "two values"
}

test range_both_orders {
    expect {[res_segment::range {3.5 1.25 2.0}] eq {1.25 3.5}} "falling order"
    expect {[res_segment::range {1.25 2.0 3.5}] eq {1.25 3.5}} "rising order"
}

# limits

test repeated_draw_fails {
    res_segment::check_draws w0p35_l10 {72000.5 72100.25 72200.0}
    refused {res_segment::check_draws w0p35_l10 {72000.5 72100.25 72000.50}} "2 distinct values"
}

test nominal_spread_fails {
    res_segment::check_nominal_spread w0p35_l10 {73546.40 73546.40 73546.40}
    refused {res_segment::check_nominal_spread w0p35_l10 {73546.40 73546.40 73547.0}} "mismatch was not off"
}

test nominal_tolerance_edges {
    set hand [res_segment::hand_resistance 0.35 10]
    res_segment::check_nominal 0.35 10 [expr {$hand * 1.019}]
    res_segment::check_nominal 0.35 10 [expr {$hand * 0.981}]
    refused {res_segment::check_nominal 0.35 10 [expr {$hand * 1.021}]} "by hand"
    refused {res_segment::check_nominal 0.35 10 [expr {$hand * 0.979}]} "by hand"
}

test sigma_factor_edges {
    set hand [res_segment::hand_sigma 0.35 10]
    res_segment::check_sigma 0.35 10 [expr {$hand * 1.49}]
    res_segment::check_sigma 0.35 10 [expr {$hand / 1.49}]
    refused {res_segment::check_sigma 0.35 10 [expr {$hand * 1.51}]} "from the model"
    refused {res_segment::check_sigma 0.35 10 [expr {$hand / 1.51}]} "from the model"
}

# hand calculation

# w' = 0.294 - 0.0672 * 0.34 = 0.271152, body 2000 * 9.9408 / w' = 73322.71,
# head 188.2 / (w' + 1.41) = 111.947, R = 73546.61
test hand_resistance_0p35 {
    lassign [res_segment::hand_parts 0.35 10] body head
    expect {abs($body - 73322.71) < 0.01} "body $body"
    expect {abs($head - 111.947) < 0.001} "head $head"
    expect {abs([res_segment::hand_resistance 0.35 10] - 73546.61) < 0.01} "R [res_segment::hand_resistance 0.35 10]"
}

# no crowding term from 0.69 up: w' = 1.354
test hand_resistance_1p41 {
    lassign [res_segment::hand_parts 1.41 10] body head
    expect {abs($body - 14683.60) < 0.01} "body $body"
    expect {abs($head - 68.0897) < 0.0001} "head $head"
}

# body 73322.71 * 0.0464 / sqrt(3.5) = 1818.50, head 111.947 * 0.063 / sqrt(0.35)
# = 11.921, sqrt(1818.50^2 + 2 * 11.921^2) / 73546.61 = 2.4727 %
test hand_sigma_0p35 {
    set sigma [res_segment::hand_sigma 0.35 10]
    expect {abs($sigma - 0.024727) < 2e-6} "sigma $sigma"
}

# kit

test kit_model_matches {
    res_segment::check_model [res_segment::pdk_file libs.tech combined]
}

test sheet_change_fails {
    set text [string map {{2000.0+corner} {2100.0+corner}} [kit_text continuous/parameters_res_nom.spice]]
    refused {res_segment::check_model_text continuous/parameters_res_nom.spice $text} "sw_sky130_fd_pr__res_xhigh_po_rs"
}

test body_coefficient_change_fails {
    set text [string map {{res_xhigh_po = 4.640e-02} {res_xhigh_po = 3.470e-02}} [kit_text continuous/models_global.spice]]
    refused {res_segment::check_model_text continuous/models_global.spice $text} "4.640e-02"
}

test head_change_fails {
    set text [string map {188.2/ 190.0/} [kit_text continuous/models_resistors.spice]]
    refused {res_segment::check_model_text continuous/models_resistors.spice $text} "rhead0"
}

test section_change_fails {
    refused {res_segment::check_sections [read_case lib_sections.spice]} "differs from tt"
}

# ngspice

test no_ngspice_fails {
    global env
    set path $env(PATH)
    set env(PATH) [file join $scratch empty]
    array unset ::auto_execs
    set status [catch {res_segment::run_ngspice [file join $cases nominal_0p35.sp] $scratch} message]
    set env(PATH) $path
    array unset ::auto_execs
    expect {$status && [string match "*not on PATH*" $message]} "status $status: $message"
}

# One lone segment from section tt, within 2 % of the hand value. Twice the
# simulated value must fail, so a factor of 2 can't pass.
test nominal_0p35_against_hand {
    set text [res_segment::run_ngspice [file join $cases nominal_0p35.sp] $scratch]
    set values [res_segment::parse_output $text]
    set simulated [lindex [res_segment::series $values nominal w0p35_l10 1] 0]
    set deviation [res_segment::check_nominal 0.35 10 $simulated]
    puts "note simulated $simulated ohm, [format %+.4f [expr {100 * $deviation}]] % from the hand value"
    refused {res_segment::check_nominal 0.35 10 [expr {2 * $simulated}]} "by hand"
}

# The hand sigma adds the two heads in quadrature and leaves the body flat
# over temperature. Both rest on how ngspice treats the kit's subcircuit.
test heads_and_body_probe {
    set text [res_segment::run_ngspice [file join $cases heads_0p35.sp] $scratch]
    set probe [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(head_\w+|body_\w+) = (\S+)$} $line -> name value]} {
            dict set probe $name $value
        }
    }
    foreach name {head_first head_second body_27 body_80 head_second_80} {
        expect {[dict exists $probe $name] && [res_segment::number [dict get $probe $name]]} "no $name in the log"
    }
    dict with probe {
        expect {abs($head_first / $head_second - 1) > 1e-6} "heads $head_first and $head_second are one draw"
        expect {[near $body_80 $body_27]} "body $body_27 ohm at 27 C, $body_80 ohm at 80 C"
        set expected [expr {(1 - 4.3e-4 * 55 - 1.3e-5 * 55 ** 2) / (1 - 4.3e-4 * 2 - 1.3e-5 * 2 ** 2)}]
        expect {[near [expr {$head_second_80 / $head_second}] $expected 1e-6]} "head ratio [expr {$head_second_80 / $head_second}], $expected from tc1 and tc2"
    }
}

finish

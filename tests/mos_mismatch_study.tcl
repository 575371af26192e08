#!/usr/bin/env tclsh
# mos_mismatch study: parser, statistics, checks and the kit's delvto spread

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches coign mos_mismatch_study.tcl]
set cases [file join $root tests cases mos_mismatch]
set scratch [file join $root build mos_mismatch tests]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests harness.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-30, abs($expected))}
}

proc read_case {name} {
    global cases
    mos_mismatch::read_text [file join $cases $name]
}

# synthetic decks' output

# Normal draws from Tcl's own generator, so every run makes the same list.
proc normal {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}
}

proc printed {name value} {
    format "%s = %.10e" $name $value
}

# Shift of a device from its draws, with one weight per gate position.
proc weighted_shift {device weights} {
    set stack [llength $weights]
    set shift 0.0
    for {set position 1} {$position <= $stack} {incr position} {
        set weight [lindex $weights [expr {$position - 1}]]
        set shift [expr {$shift + $weight * [mos_mismatch::position_mean $device $position $stack]}]
    }
    return $shift
}

proc device_draws {device scale} {
    set sigma [expr {$scale * [mos_mismatch::instance_sigma $device]}]
    set draws {}
    for {set index 0} {$index < [mos_mismatch::instances $device]} {incr index} {
        lappend draws [expr {$sigma * [normal]}]
    }
    return $draws
}

# Output of the pfet deck as it would print for a model whose VGS moves by
# the given weights of the gate-position means. Returns {text vgs_a shifts_a}.
proc synthetic_pfet {weights {scale 1.0}} {
    set nominal 0.4534748296
    set gm_id 16.5
    set slope 0.9
    expr {srand(11)}
    set lines {}
    foreach side {a b} {
        for {set n 1} {$n <= 40} {incr n} {
            set device [device_draws pfet $scale]
            set vgs [expr {$nominal - [weighted_shift $device $weights]}]
            lappend lines [printed sample_vgs_${side}_$n $vgs]
            lappend lines [printed nominal_vgs_${side}_$n $nominal]
            set instance 0
            foreach value $device {
                incr instance
                lappend lines [printed sample_delvto_${side}_${n}_$instance $value]
                lappend lines [printed nominal_delvto_${side}_${n}_$instance 0.0]
            }
            if {$side eq "a"} {
                lappend vgs_a $vgs
                lappend shifts_a [mos_mismatch::mean $device]
            }
        }
    }
    set step [expr {2 * log(1.01) / $gm_id}]
    lappend lines [printed nominal_probe_low [expr {$nominal - $step / 2}]]
    lappend lines [printed nominal_probe_high [expr {$nominal + $step / 2}]]
    lappend lines [printed nominal_probe_shift $nominal]
    lappend lines [printed shifted_probe_shift [expr {$nominal - $slope * 1e-3}]]
    list [join $lines \n] $vgs_a $shifts_a
}

# Output of the nfet deck for a model whose current follows exp(-gm/Id * shift).
proc synthetic_nfet {weights} {
    set gate 0.4999502512
    set fixed 9.95e-8
    set current 100e-9
    set gm_id 22.2
    set slope 1.0
    expr {srand(12)}
    set lines {}
    for {set n 1} {$n <= 40} {incr n} {
        foreach group {ref out fixed} {
            set device [device_draws nfet 1.0]
            set shift($group) [weighted_shift $device $weights]
            set instance 0
            foreach value $device {
                incr instance
                lappend lines [printed sample_delvto_${group}_${n}_$instance $value]
                lappend lines [printed nominal_delvto_${group}_${n}_$instance 0.0]
            }
        }
        set mirror [expr {$current * exp(-$gm_id * ($shift(out) - $shift(ref)))}]
        lappend lines [printed sample_mirror_$n $mirror]
        lappend lines [printed sample_fixed_$n [expr {$fixed * exp(-$gm_id * $shift(fixed))}]]
        lappend lines [printed nominal_mirror_$n $current]
        lappend lines [printed nominal_fixed_$n $fixed]
        lappend ratios [expr {$mirror / $current}]
    }
    set step [expr {2 * log(1.01) / $gm_id}]
    lappend lines [printed nominal_gate $gate]
    lappend lines [printed nominal_probe_low [expr {$gate - $step / 2}]]
    lappend lines [printed nominal_probe_high [expr {$gate + $step / 2}]]
    lappend lines [printed nominal_probe_shift $fixed]
    lappend lines [printed shifted_probe_shift [expr {$fixed * exp(-$gm_id * $slope * 1e-3)}]]
    list [join $lines \n] $ratios
}

# parser

test forty_values_pass {
    set values [mos_mismatch::parse_output [read_case forty.txt]]
    set series [mos_mismatch::series $values sample vgs_a 40]
    expect {[llength $series] == 40} "[llength $series] values"
    expect {[lindex $series 0] eq "4.5341515329e-01"} "first value [lindex $series 0]"
}

test garbled_line_fails {
    refused {mos_mismatch::parse_output [read_case garbled.txt]} "unparsed line"
}

test missing_value_fails {
    refused {mos_mismatch::parse_output [read_case missing_value.txt]} "no value"
}

test nan_fails {
    refused {mos_mismatch::parse_output [read_case nan.txt]} "not a finite number"
}

test thirty_nine_values_fail {
    set values [mos_mismatch::parse_output [read_case thirty_nine.txt]]
    refused {mos_mismatch::series $values sample vgs_a 40} "39 sample values of vgs_a, 40 needed"
}

test forty_one_values_fail {
    set values [mos_mismatch::parse_output [read_case forty.txt]]
    dict set values sample vgs_a_41 4.5e-01
    refused {mos_mismatch::series $values sample vgs_a 40} "41 sample values of vgs_a, 40 needed"
}

test quantity_absent_fails {
    set values [mos_mismatch::parse_output [read_case forty.txt]]
    refused {mos_mismatch::series $values sample vgs_b 40} "0 sample values of vgs_b"
    refused {mos_mismatch::value $values nominal probe_low} "no nominal_probe_low"
}

test printed_twice_fails {
    refused {mos_mismatch::parse_output "sample_vgs_a_1 = 4.5e-01\nsample_vgs_a_1 = 4.6e-01"} "printed twice"
}

test ngspice_error_fails {
    refused {mos_mismatch::parse_output "Error: no such vector sample_vgs_a_1"} "ngspice reported"
    refused {mos_mismatch::parse_output "Warning from checkvalid: vector g is not available"} "ngspice reported"
}

test instance_count_fails {
    set values [dict create]
    for {set instance 1} {$instance <= 7} {incr instance} {
        dict set values sample delvto_a_1_$instance 1e-4
    }
    refused {mos_mismatch::draws $values sample a 1 8} "7 sample delvto values of group a, 8 needed"
}

# decks and kit

test deck_settings {
    foreach device {pfet nfet} {
        set deck [file join $root benches coign [mos_mismatch::spec $device deck]]
        set settings [mos_mismatch::deck_settings $device $deck]
        expect {[dict get $settings corner] eq "tt_mm"} "$device corner [dict get $settings corner]"
        expect {[string is integer -strict [dict get $settings seed]]} "$device seed [dict get $settings seed]"
    }
}

test seed_in_control_fails {
    refused {mos_mismatch::deck_settings pfet [file join $cases no_seed.sp]} "no fixed seed"
}

test wrong_shape_fails {
    refused {mos_mismatch::deck_settings pfet [file join $cases wrong_shape.sp]} "w=20 l=20"
}

test kit_matches {
    mos_mismatch::check_kit
}

test second_mismatch_term_fails {
    set text [read_case two_terms.spice]
    refused {mos_mismatch::check_mismatch_terms $text sky130_fd_pr__nfet_01v8} "2 live mismatch lines"
    refused {mos_mismatch::check_mismatch_terms $text sky130_fd_pr__nfet_01v8_lvt} "0 live mismatch lines"
}

test sections_differ_fails {
    refused {mos_mismatch::check_sections [read_case sections_differ.spice]} "process_mc_factor=1"
}

test no_pdk_root_fails {
    global env
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set status [catch {mos_mismatch::check_kit} message]
    set env(PDK_ROOT) $saved
    expect {$status && [string match "*PDK_ROOT is not set*" $message]} "status $status: $message"
}

test no_ngspice_fails {
    global env
    set path $env(PATH)
    set env(PATH) [file join $scratch empty]
    array unset ::auto_execs
    set status [catch {mos_mismatch::run_ngspice [file join $cases lone_tt.sp] $scratch no_ngspice} message]
    set env(PATH) $path
    array unset ::auto_execs
    expect {$status && [string match "*not on PATH*" $message]} "status $status: $message"
}

# statistics

# {2 4 4 4 5 5 7 9}: mean 5, squared deviations add to 32, sigma sqrt(32 / 7)
test mean_sigma_by_hand {
    set values {2 4 4 4 5 5 7 9}
    expect {[near [mos_mismatch::mean $values] 5.0]} "mean [mos_mismatch::mean $values]"
    expect {[near [mos_mismatch::sigma $values] 2.1380899353]} "sigma [mos_mismatch::sigma $values]"
}

test sigma_of_one_value_fails {
    refused {mos_mismatch::sigma {5.0}} "two values"
}

# Gate-position means of a stack of 2: positions 1 and 2 alternate.
test position_mean {
    set device {1.0 10.0 3.0 20.0}
    expect {[near [mos_mismatch::position_mean $device 1 2] 2.0]} "drain end"
    expect {[near [mos_mismatch::position_mean $device 2 2] 15.0]} "source end"
}

# y = 0.6 x1 + 0.3 x2 - 0.002 exactly, at points that are not collinear
test fit_recovers_weights {
    set points {{1 0} {0 1} {1 1} {2 -1} {-1 3} {0.5 0.25}}
    set targets [lmap point $points {
        lassign $point x1 x2
        expr {0.6 * $x1 + 0.3 * $x2 - 0.002}
    }]
    lassign [mos_mismatch::fit_weights $points $targets] first second constant
    expect {[near $first 0.6 1e-9] && [near $second 0.3 1e-9] && [near $constant -0.002 1e-6]} \
        "fit $first $second $constant"
}

test fit_of_collinear_points_fails {
    refused {mos_mismatch::fit_weights {{1 1} {2 2} {3 3} {4 4}} {1 2 3 4}} "singular"
}

# {0.6 0.4}: sqrt(2 * 0.52) / 1.0 - 1 = 0.0198
test weight_penalty {
    expect {[near [mos_mismatch::weight_penalty {0.5 0.5}] 0.0 1e-12]} "equal weights"
    expect {[near [mos_mismatch::weight_penalty {0.6 0.4}] 0.019803903 1e-6]} "0.6 and 0.4"
    expect {[near [mos_mismatch::weight_penalty {0.4 0.6}] 0.019803903 1e-6]} "0.4 and 0.6"
}

# ratios 1.3 and 0.6: 0.6 lies further out, |ln 0.6| = 0.51 against 0.26
test worst_row_both_orders {
    set high [dict create phrase high hand 1.0 sigma 1.3]
    set low [dict create phrase low hand 2.0 sigma 1.2]
    set near_one [dict create phrase near hand 1.0 sigma 1.05]
    expect {[dict get [mos_mismatch::worst_row [list $high $low $near_one]] phrase] eq "low"} "high first"
    expect {[dict get [mos_mismatch::worst_row [list $near_one $low $high]] phrase] eq "low"} "low first"
    expect {[dict get [mos_mismatch::worst_row [list $high $near_one]] phrase] eq "high"} "without low"
    expect {[dict get [mos_mismatch::worst_row [list $near_one $high]] phrase] eq "high"} "without low, reversed"
}

# checks

test repeated_value_fails {
    mos_mismatch::check_distinct test {4.5301e-01 4.5302e-01 4.5303e-01}
    refused {mos_mismatch::check_distinct test {4.5301e-01 4.5302e-01 4.53010e-01}} "2 distinct values"
}

test nominal_spread_fails {
    mos_mismatch::check_equal test {4.5347e-01 4.5347e-01 4.5347e-01}
    refused {mos_mismatch::check_equal test {4.5347e-01 4.5347e-01 4.5348e-01}} "mismatch was not off"
}

test nominal_delvto_fails {
    mos_mismatch::check_zero test {0.0 0.0000000000e+00}
    refused {mos_mismatch::check_zero test {0.0 1.0e-12}} "not 0"
}

test sigma_factor_edges {
    mos_mismatch::check_sigma test 1.0 1.49
    mos_mismatch::check_sigma test 1.0 [expr {1 / 1.49}]
    refused {mos_mismatch::check_sigma test 1.0 1.51} "by hand"
    refused {mos_mismatch::check_sigma test 1.0 [expr {1 / 1.51}]} "by hand"
    refused {mos_mismatch::check_sigma test 1.0 0.0} "above 0"
}

test repeat_run {
    set first [dict create sample {vgs_a_1 4.5341515329e-01 vgs_a_2 4.5360000390e-01}]
    mos_mismatch::check_repeat test $first $first
    set changed [dict create sample {vgs_a_1 4.5341515329e-01 vgs_a_2 4.5360000391e-01}]
    refused {mos_mismatch::check_repeat test $first $changed} "seed did not hold"
    set short [dict create sample {vgs_a_1 4.5341515329e-01}]
    refused {mos_mismatch::check_repeat test $first $short} "printed 2 and 1 sample values"
    refused {mos_mismatch::check_repeat test $first [dict create nominal {}]} "printed no"
}

# hand calculation

# 10.89 mV um / sqrt(25 * 20) = 0.48702 mV, over sqrt(8) = 0.17219 mV
test pfet_hand_sigma {
    expect {[near [mos_mismatch::instance_sigma pfet] 4.87016e-4 1e-5]} "instance [mos_mismatch::instance_sigma pfet]"
    expect {[near [mos_mismatch::device_sigma pfet] 1.72186e-4 1e-5]} "device [mos_mismatch::device_sigma pfet]"
    expect {[near [mos_mismatch::area pfet] 4000.0]} "area [mos_mismatch::area pfet]"
}

# G = (0.064 / 12.5 + 0.992)(0.245 / 10 + 0.965)(0.056 / 125 + 0.999)
#   = 0.99712 * 0.9895 * 0.999448 = 0.986106
test nfet_hand_sigma {
    set factor [mos_mismatch::geometry_factor nfet 10 12.5]
    expect {[near $factor 0.986106 1e-5]} "factor $factor"
    expect {[near [mos_mismatch::device_sigma nfet] [expr {3.356e-3 * 0.986106 / sqrt(500)}] 1e-5]} \
        "device [mos_mismatch::device_sigma nfet]"
}

# figures on synthetic output

test pfet_figures_recover_the_model {
    lassign [synthetic_pfet {0.55 0.35}] text vgs_a shifts_a
    set figures [mos_mismatch::pfet_figures [mos_mismatch::parse_output $text]]
    lassign [dict get $figures weights] drain source
    expect {[near $drain 0.55 1e-4] && [near $source 0.35 1e-4]} "weights $drain $source"
    expect {[near [dict get $figures gm_id] 16.5 1e-6]} "gm/Id [dict get $figures gm_id]"
    expect {[near [dict get $figures slope] 0.9 1e-6]} "slope [dict get $figures slope]"
    set side [lindex [dict get $figures rows] 0]
    expect {[near [dict get $side sigma] [mos_mismatch::sigma $vgs_a] 1e-6]} "side sigma [dict get $side sigma]"
    expect {[near [dict get $side draws] [mos_mismatch::sigma $shifts_a] 1e-6]} "side draws [dict get $side draws]"
    expect {[dict get $figures instance_count] == 640} "[dict get $figures instance_count] instances"
}

test pfet_draws_twice_too_wide_fail {
    lassign [synthetic_pfet {0.5 0.5} 2.0] text
    refused {mos_mismatch::pfet_figures [mos_mismatch::parse_output $text]} "by hand"
}

test pfet_repeated_vgs_fails {
    lassign [synthetic_pfet {0.5 0.5}] text
    regexp -line {^sample_vgs_a_4 = (\S+)$} $text -> fourth
    regsub -line {^sample_vgs_a_5 = \S+$} $text "sample_vgs_a_5 = $fourth" text
    refused {mos_mismatch::pfet_figures [mos_mismatch::parse_output $text]} "distinct values among 40 of VGS of side a"
}

test pfet_nominal_draw_fails {
    lassign [synthetic_pfet {0.5 0.5}] text
    regsub -line {^nominal_delvto_b_7_3 = \S+$} $text "nominal_delvto_b_7_3 = 1.0000000000e-06" text
    refused {mos_mismatch::pfet_figures [mos_mismatch::parse_output $text]} "nominal delvto of side b"
}

test nfet_figures_recover_the_model {
    lassign [synthetic_nfet {0.56 0.44}] text ratios
    set figures [mos_mismatch::nfet_figures [mos_mismatch::parse_output $text]]
    lassign [dict get $figures weights] drain source
    expect {[near $drain 0.56 1e-4] && [near $source 0.44 1e-4]} "weights $drain $source"
    expect {[near [dict get $figures gm_id] 22.2 1e-6]} "gm/Id [dict get $figures gm_id]"
    expect {[near [dict get $figures slope] 1.0 1e-5]} "slope [dict get $figures slope]"
    set mirror [lindex [dict get $figures rows] 1]
    set expected [expr {[mos_mismatch::sigma $ratios] / [mos_mismatch::mean $ratios]}]
    expect {[near [dict get $mirror sigma] $expected 1e-6]} "mirror sigma [dict get $mirror sigma]"
    expect {[near [dict get $mirror hand] [expr {sqrt(2) * 22.2 * [mos_mismatch::device_sigma nfet]}] 1e-6]} \
        "mirror hand [dict get $mirror hand]"
}

test nfet_mirror_off_ratio_fails {
    lassign [synthetic_nfet {0.5 0.5}] text
    regsub -all -line {^nominal_mirror_([0-9]+) = \S+$} $text {nominal_mirror_\1 = 2.0000000000e-07} text
    refused {mos_mismatch::nfet_figures [mos_mismatch::parse_output $text]} "nominal mirror ratio 2"
}

# ngspice runs

# The seed holds: the same deck twice prints the same draws, another seed
# prints others, and every instance draws a value of its own.
test delvto_seed_holds {
    global cases scratch delvto
    set deck [file join $cases delvto.sp]
    set first [mos_mismatch::parse_output [mos_mismatch::run_ngspice $deck $scratch delvto]]
    set second [mos_mismatch::parse_output [mos_mismatch::run_ngspice $deck $scratch delvto_repeat]]
    mos_mismatch::check_repeat delvto $first $second

    set other [file join $scratch delvto_seed152.sp]
    set channel [open $other w]
    puts -nonewline $channel [string map {seed=151 seed=152} [mos_mismatch::read_text $deck]]
    close $channel
    set third [mos_mismatch::parse_output [mos_mismatch::run_ngspice $other $scratch delvto_seed152]]
    set same 0
    dict for {key value} [dict get $first sample] {
        if {[dict get $third sample $key] == $value} {
            incr same
        }
    }
    expect {$same == 0} "$same of [dict size [dict get $first sample]] draws unchanged by another seed"

    foreach group {p n} {
        mos_mismatch::check_distinct "group $group" [concat {*}[mos_mismatch::draws $first sample $group 200 1]]
    }
    set delvto $first
}

# The spread of 200 extracted delvto values against the hand sigma of one
# instance. 200 samples scatter by 5 %, so 20 % is four sigmas, and a
# factor of 2 in the kit or the hand calculation fails.
test delvto_sigma_against_hand {
    global delvto
    if {![info exists delvto]} {
        error "needs the draws of delvto_seed_holds"
    }
    foreach group {p n} device {pfet nfet} {
        set values [concat {*}[mos_mismatch::draws $delvto sample $group 200 1]]
        set sample [mos_mismatch::sigma $values]
        set hand [mos_mismatch::instance_sigma $device]
        set ratio [expr {$sample / $hand}]
        puts [format "note %s: %d instances, sigma %.4f mV against %.4f mV by hand (ratio %.3f)" \
            $device [llength $values] [expr {1e3 * $sample}] [expr {1e3 * $hand}] $ratio]
        expect {abs($ratio - 1) < 0.2} "$device ratio $ratio"
        expect {abs(2 * $ratio - 1) >= 0.2 && abs($ratio / 2 - 1) >= 0.2} "a factor of 2 would pass"
    }
}

# The decks take their nominal pass from tt_mm with MC_MM_SWITCH=0. The same
# pfet side and nfet unit on section tt must give the same voltages.
test nominal_route_against_tt {
    global cases scratch
    set tt [mos_mismatch::parse_output [mos_mismatch::run_ngspice [file join $cases lone_tt.sp] $scratch lone_tt]]
    set mm [mos_mismatch::parse_output [mos_mismatch::run_ngspice [file join $cases lone_mm.sp] $scratch lone_mm]]
    foreach key {vgs gate} {
        set a [mos_mismatch::value $tt nominal $key]
        set b [mos_mismatch::value $mm nominal $key]
        puts "note $key: $a V on tt, $b V on tt_mm with MC_MM_SWITCH=0"
        expect {[near $b $a 1e-9]} "$key $a against $b"
        expect {![near [expr {2 * $b}] $a 1e-9]} "twice $key would pass"
    }
}

finish

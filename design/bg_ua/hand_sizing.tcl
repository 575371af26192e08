#!/usr/bin/env tclsh
# bg_ua hand sizing: writes design/bg_ua/sizing.tcl. Run from the project root:
# tclsh design/bg_ua/hand_sizing.tcl ?-out DIR?

namespace eval hand_sizing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable decks [file join $root design bg_ua sizing]
    variable sizing_file [file join $root design bg_ua sizing.tcl]
    variable default_out [file join $root build sizing]

    # slopes of the hand derivation, mV/K
    variable vbe_slope 2.2
    variable thermal_slope 0.086

    # section 5 of the FinFET back-gate paper
    variable paper_vd 0.6
    variable paper_temperature 300.0
    variable paper_m 100
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Device sizes of bg_ua, in the key order of sizing.tcl. r1_units and
    # r2_units come from the search. Lengths are whole devices, stacks of
    # gates in series, and each gate stays inside the kit's L bins.
    variable sizes {
        n_pnp 24
        res_w 1.41
        res_l 92.65
        r0_units 4
        r1_units {}
        r1_tap_units 4
        r2_units {}
        rs_units 7
        rn_units 5
        rc_units 9
        rl_units 10
        rx_units 3
        rx_parallel 4
        floor_units 16
        mp_w 39.99
        mp_l 40
        mp_stack 2
        pair_w 20
        pair_l 50
        pair_stack 5
        pair_fingers 4
        tail_w 3
        tail_l 2
        tail_stack 1
        tail_fingers 3
        tail_diode_fingers 2
        load_w 5
        load_l 10
        load_stack 1
        load_fingers 2
        sink_w 10
        sink_l 20
        sink_stack 2
        casc_w 5
        casc_l 10
        casc_stack 1
        casc_fingers 1
        bias_w 20
        bias_l 25
        bias_stack 2
    }
    # mp_w is a multiple of 0.03 um, so that the half-width fingers of bg_mp
    # and the sixth-width fingers of bg_mp_third both land on the 5 nm grid.
    variable grid 0.005
    variable half_width_keys {mp_w sink_w bias_w}
    variable sixth_width_keys {mp_w}
    variable longest_gate 20.2
    variable stacked {mp pair tail load sink casc bias}
    # filled in by the search
    variable searched_keys {r1_units r2_units}

    # res_xhigh_po at tt, lengths in um, as in doc/res_segment.md
    variable sheet 2000.0
    variable length_offset 0.0592
    variable width_offset 0.056
    variable head_numerator 188.2
    variable head_width 1.41
    variable kit_width 1.41
    variable tc1 [expr {-1.47e-3 - 5e-7 * 2000.0}]
    variable tc2 2.7e-6
    variable head_tc1 -4.3e-4
    variable head_tc2 -1.3e-5
    variable tnom 25.0

    # operating point and search
    variable target_ptat 0.15e-6
    variable ptat_tolerance 0.05
    variable temperatures {-40 27 125}
    variable r1_counts {20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40}
    variable vref_window {0.67 0.72}
    variable tc_limit 60.0
    variable sweep_span 165.0

    # a core below these is in its zero-current state
    variable live_va 0.3
    variable live_ptat 0.05e-6

    # Error steps for the weights, each taken both ways. Mirror and resistor
    # errors are relative, the offset and the VEB errors are in volts.
    variable relative_step 0.01
    variable voltage_step 1e-3
    variable errors {
        mp1 {d1 relative}
        mp2 {d2 relative}
        mp3 {d3 relative}
        offset {vos voltage}
        q1 {vq1 voltage}
        q2 {vq2 voltage}
        r0 {r0 relative}
        r1a {r1a relative}
        r1b {r1b relative}
        r2 {r2 relative}
    }
    # first estimates of the weights at n = 24, % of VREF per % or per mV
    variable first_weights {mp1 0.36 mp2 -1.36 mp3 1.00 offset 0.75 r0 0.53 r1b 0.75 r2 1.0}

    # mismatch
    variable samples 40
    variable raise 1.01
    variable supply 1.8
    variable lvt sky130_fd_pr__pfet_01v8_lvt
    variable nfet sky130_fd_pr__nfet_01v8
    variable kit_coefficients {res 4.64 lvt 10.89 nfet 3.356}

    # In the amplifier the sinks copy the core branch current. The tail's
    # device ratio to its diode would give 1.5 times it, but the short tail
    # sits at a lower VSD than its diode, and the live op at tt, 27 C gives
    # 1.25 times. So each pair side carries 0.625 and each load the 0.375
    # that is left in its sink.
    variable sink_share 1.0
    variable pair_share 0.625
    variable load_share 0.375

    # spread of VREF, sigma in % of VREF
    variable spread_target 0.40
    variable spread_limit 0.50

    # supply current at tt, 27 C, in uA: the schematic's branches in steps
    # of the core branch current of 0.31 uA (tail and loads 2.0 of it, the
    # bias copies 1.67)
    variable supply_budget {
        {core branches A, B and VREF} 0.93
        {amplifier tail and cascode loads} 0.62
        {amplifier bias copies (sinks, cascodes, tail diode)} 0.52
        {start-up after start (leakage only)} 0.00
        {bias reference} 0.10
        {bias outputs, sunk from the load} 1.04
    }
    variable supply_limit 5.0
}

# hand derivation

# m = ln(n) R1/R0 for zero TC at 27 C: VBE slope over VT slope
proc hand_sizing::hand_m {} {
    variable vbe_slope
    variable thermal_slope
    expr {$vbe_slope / $thermal_slope}
}

proc hand_sizing::r1_over_r0 {m n} {
    expr {$m / log($n)}
}

# The paper sets dVref/dT = R4 (k/q) ln(m)/R1 - (R4/R2) 0.6/T to zero at
# 300 K, so R2/R1 = (0.6/T) / ((k/q) ln m).
proc hand_sizing::paper_ratio {} {
    variable paper_vd
    variable paper_temperature
    variable paper_m
    variable boltzmann
    variable charge
    set slope [expr {$paper_vd / $paper_temperature}]
    expr {$slope / ($boltzmann / $charge * log($paper_m))}
}

proc hand_sizing::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

# res_xhigh_po unit

proc hand_sizing::unit_parts {w l} {
    variable sheet
    variable length_offset
    variable width_offset
    variable head_numerator
    variable head_width
    set width [expr {$w - $width_offset}]
    list [expr {$sheet * ($l - $length_offset) / $width}] [expr {$head_numerator / ($width + $head_width)}]
}

proc hand_sizing::unit_resistance {w l} {
    lassign [unit_parts $w $l] body head
    expr {$body + 2 * $head}
}

# the unit length for a resistance, the heads taken off first
proc hand_sizing::length_for {w resistance} {
    variable sheet
    variable length_offset
    variable width_offset
    set head [lindex [unit_parts $w 10] 1]
    expr {($resistance - 2 * $head) * ($w - $width_offset) / $sheet + $length_offset}
}

# body and heads with the kit's tc1 and tc2, relative to 27 C
proc hand_sizing::unit_tc_ratio {w l celsius} {
    lassign [unit_parts $w $l] body head
    expr {[unit_at $body $head $celsius] / [unit_at $body $head 27.0]}
}

proc hand_sizing::unit_at {body head celsius} {
    variable tc1
    variable tc2
    variable head_tc1
    variable head_tc2
    variable tnom
    set d [expr {$celsius - $tnom}]
    expr {$body * (1 + $tc1 * $d + $tc2 * $d ** 2) + 2 * $head * (1 + $head_tc1 * $d + $head_tc2 * $d ** 2)}
}

# The hand rule for the supply current at temperature: every current of
# bg_ua is set by a resistor, so it follows 1/(1 + tc1 (T - 27)).
proc hand_sizing::tc_current_factor {celsius} {
    variable tc1
    expr {1.0 / (1.0 + $tc1 * ($celsius - 27.0))}
}

# ngspice output

proc hand_sizing::read_output {path} {
    if {![file exists $path]} {
        error "no ngspice output at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc hand_sizing::number {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}
}

# Lines that carry output. Lines that start with * are comments, in test
# inputs and in the log's banner alike.
proc hand_sizing::output_lines {text source} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^error\M} $line]} {
            error "$source: ngspice reported \"$line\""
        }
        lappend lines $line
    }
    if {[llength $lines] == 0} {
        error "$source holds no ngspice output"
    }
    return $lines
}

# A wrdata table with a header of vector names. Returns a dict of columns.
# A name printed twice (wrdata repeats the sweep) must repeat its column.
proc hand_sizing::parse_table {text source} {
    set lines [output_lines $text $source]
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [number [lindex $names 0]]} {
        error "$source: no header of vector names in \"[lindex $lines 0]\""
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] == 0} {
        error "$source: a header and no rows"
    }
    set columns {}
    foreach name $names {
        lappend columns {}
    }
    set index 1
    foreach row $rows {
        incr index
        if {[llength $row] != [llength $names]} {
            error "$source: row $index has [llength $row] fields for [llength $names] names"
        }
        set position 0
        foreach field $row {
            if {![number $field]} {
                error "$source: row $index holds \"$field\", not a number"
            }
            lset columns $position end+1 $field
            incr position
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        if {[dict exists $table $name] && [dict get $table $name] ne $column} {
            error "$source: two different columns are named $name"
        }
        dict set table $name $column
    }
    return $table
}

proc hand_sizing::column {table name source} {
    if {![dict exists $table $name]} {
        error "$source: no column $name"
    }
    dict get $table $name
}

# ngspice print lines (name = value), grouped by the "pass NAME" lines that
# the decks echo. Returns a dict of passes, each a dict of values.
proc hand_sizing::parse_values {text source} {
    set values [dict create]
    set pass ""
    foreach line [output_lines $text $source] {
        if {[regexp {^pass (\w+)$} $line -> name]} {
            if {[dict exists $values $name]} {
                error "$source: pass $name printed twice"
            }
            set pass $name
            dict set values $pass {}
            continue
        }
        if {![regexp {^(\S+) = ?(.*)$} $line -> name value]} {
            continue
        }
        if {$pass eq ""} {
            error "$source: \"$line\" comes before any pass"
        }
        if {$value eq ""} {
            error "$source: no value in \"$line\""
        }
        if {![number $value]} {
            error "$source: unparsed value in \"$line\""
        }
        if {[dict exists $values $pass $name]} {
            error "$source: $name printed twice in pass $pass"
        }
        dict set values $pass $name $value
    }
    if {[dict size $values] == 0} {
        error "$source: no pass of values"
    }
    return $values
}

proc hand_sizing::value {values pass name source} {
    if {![dict exists $values $pass]} {
        error "$source: no pass $pass"
    }
    if {![dict exists $values $pass $name]} {
        error "$source: no value for $name in pass $pass"
    }
    dict get $values $pass $name
}

# running ngspice

proc hand_sizing::pdk_library {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "can't read $path (check PDK_ROOT)"
    }
    return $path
}

# Runs one deck of design/bg_ua/sizing in its own folder and returns the log.
proc hand_sizing::run_ngspice {deck folder} {
    variable decks
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    pdk_library
    set path [file join $decks $deck]
    if {![file readable $path]} {
        error "no deck $path"
    }
    file mkdir $folder
    set log [file join $folder [file rootname $deck].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $path >& $log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set text [read_output $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reported \"[string trim $line]\" on $deck (see $log)"
        }
    }
    return $text
}

proc hand_sizing::ngspice_version {text} {
    if {![regexp -line {^\*\* ngspice-(\S+)} $text -> version]} {
        error "no ngspice version in the log"
    }
    return $version
}

proc hand_sizing::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc hand_sizing::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# netlists

proc hand_sizing::kit_unit {w} {
    return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]
}

# units in series from one node to another, each an instance of its own
proc hand_sizing::res_string {name from to units cell length {width {}}} {
    set lines {}
    set extra [expr {$width eq "" ? "" : " w=$width"}]
    for {set index 0} {$index < $units} {incr index} {
        set a [expr {$index == 0 ? $from : "${name}_n$index"}]
        set b [expr {$index == $units - 1 ? $to : "${name}_n[expr {$index + 1}]"}]
        lappend lines "X${name}_u$index $a $b 0 $cell l=$length$extra"
    }
    return $lines
}

# One core with its strings. errors holds core parameters (d1, vos, ...)
# and resistor steps (r0, r1a, r1b, r2 as relative changes), each added as
# an ideal resistor in series with that string.
proc hand_sizing::core_lines {name variant r1 r2 unit guess {errors {}}} {
    variable sizes
    set w [dict get $sizes res_w]
    set l [dict get $sizes res_l]
    set r0 [dict get $sizes r0_units]
    if {$variant eq "flat"} {
        set cell [kit_unit $w]
        set width {}
    } else {
        set cell unit_tc
        set width $w
    }
    set parameters {}
    set steps [dict create r0 0 r1a 0 r1b 0 r2 0]
    dict for {key amount} $errors {
        if {[dict exists $steps $key]} {
            dict set steps $key $amount
        } else {
            lappend parameters "$key=$amount"
        }
    }

    set lines [list "* $name: $variant units, R1 $r1, R2 $r2"]
    lappend lines "Xcore_$name a_$name b_$name e2_$name vref_$name core [join $parameters]"
    lappend lines "Vr0_$name b_$name r0_$name 0"
    lappend lines "Vr2_$name vref_$name r2_$name 0"
    set strings [list r0 r0_$name e2_$name $r0 r1a a_$name 0 $r1 r1b b_$name 0 $r1 r2 r2_$name 0 $r2]
    foreach {string from to units} $strings {
        set step [dict get $steps $string]
        if {$step != 0} {
            lappend lines [format "R%s_step_%s %s %s_step_%s %.6e" $string $name $from $string $name [expr {$step * $units * $unit}]]
            set from ${string}_step_$name
        }
        lappend lines {*}[res_string ${string}_$name $from $to $units $cell $l $width]
    }
    # A nodeset on e2 as well sent the first operating point into the
    # zero-current state through gmin stepping, so only A, B and VREF get one.
    dict with guess {
        lappend lines [format ".nodeset v(a_%s)=%.4f v(b_%s)=%.4f v(vref_%s)=%.4f" $name $va $name $va $name $vref]
    }
    lappend lines ".save v(a_$name) v(vref_$name) i(vr0_$name) i(vr2_$name)"
    return $lines
}

# statistics

proc hand_sizing::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc hand_sizing::sigma {values} {
    if {[llength $values] < 2} {
        error "sigma needs two values or more"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# box TC in ppm/C over the given span, on the mean of the sweep
proc hand_sizing::box_tc {values {span {}}} {
    variable sweep_span
    if {$span eq ""} {
        set span $sweep_span
    }
    if {[llength $values] < 2} {
        error "box TC needs two values or more"
    }
    set sorted [lsort -real $values]
    set average [mean $values]
    if {$average <= 0} {
        error "box TC of a VREF that is not positive"
    }
    expr {1e6 * ([lindex $sorted end] - [lindex $sorted 0]) / ($average * $span)}
}

# The pick: the count whose worse TC of the two variants is least, among
# the counts that meet the limit in both. rows is a list of {count flat tc}.
# Equal worst TCs go to the lower count, which takes less area.
proc hand_sizing::pick_count {rows limit} {
    set best {}
    foreach row $rows {
        lassign $row count flat tc
        if {![number $flat] || ![number $tc]} {
            error "R1 count $count has no TC ($flat, $tc)"
        }
        if {$flat > $limit || $tc > $limit} {
            continue
        }
        set worse [expr {max($flat, $tc)}]
        if {$best eq "" || $worse < [lindex $best 1] || ($worse == [lindex $best 1] && $count < [lindex $best 0])} {
            set best [list $count $worse]
        }
    }
    if {$best eq ""} {
        error "no R1 count meets $limit ppm/C both as ngspice simulates the kit and with tc1 put back"
    }
    lindex $best 0
}

# R2 count for VREF nearest the middle of the window. vref_per_unit is
# the simulated VREF at 27 C over the R2 count it was simulated with.
proc hand_sizing::choose_r2 {vref_per_unit window} {
    lassign $window low high
    set middle [expr {($low + $high) / 2.0}]
    set count [expr {max(1, round($middle / $vref_per_unit))}]
    set vref [expr {$count * $vref_per_unit}]
    if {$vref < $low || $vref > $high} {
        error [format "no R2 count puts VREF in %.2f to %.2f V (%d units give %.4f V)" $low $high $count $vref]
    }
    return $count
}

# the rows at given temperatures of a table swept over temp
proc hand_sizing::rows_at {table scale temperatures source} {
    set sweep [column $table $scale $source]
    set picked {}
    foreach temperature $temperatures {
        set found -1
        set index 0
        foreach point $sweep {
            if {abs($point - $temperature) < 1e-6} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} {
            error "$source: no point at $temperature C"
        }
        lappend picked $found
    }
    return $picked
}

# PTAT current with R0 of r0 units: delta VBE over R0
proc hand_sizing::ptat_current {veb1 veb2 unit r0} {
    if {$unit <= 0 || $r0 <= 0} {
        error "R0 is not positive ($r0 units of $unit ohm)"
    }
    expr {($veb1 - $veb2) / ($r0 * $unit)}
}

# The hand PTAT current against the one in a simulated core
proc hand_sizing::check_ptat {hand simulated tolerance} {
    if {![number $simulated] || $simulated <= 0} {
        error "the simulated PTAT current is $simulated"
    }
    set deviation [expr {$hand / $simulated - 1}]
    if {abs($deviation) > $tolerance} {
        error [format "the hand PTAT current of %.4f uA is %+.1f %% from the core's %.4f uA" \
            [expr {1e6 * $hand}] [expr {100 * $deviation}] [expr {1e6 * $simulated}]]
    }
    return $deviation
}

# relative current error of a device with source degeneration: a VT error
# and the resistor's own error, gm/Id in 1/V, drop I*R in V
proc hand_sizing::degenerated {sigma_vt sigma_r gm_id drop} {
    set total [expr {$drop + 1.0 / $gm_id}]
    expr {sqrt(($sigma_vt / $total) ** 2 + ($sigma_r * $drop / $total) ** 2)}
}

proc hand_sizing::root_sum_square {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    expr {sqrt($sum)}
}

# the checks of the design constants

proc hand_sizing::check_sizes {sizes} {
    variable half_width_keys
    variable sixth_width_keys
    variable longest_gate
    variable stacked
    variable kit_width
    variable searched_keys
    foreach {key value} $sizes {
        if {$value eq "" && $key in $searched_keys} {
            continue
        }
        if {![number $value] || $value <= 0} {
            error "$key is \"$value\", not a positive number"
        }
    }
    if {[dict get $sizes res_w] != $kit_width} {
        error "res_w is [dict get $sizes res_w], and the sizing decks draw $kit_width um units"
    }
    foreach key $half_width_keys {
        on_grid $key [expr {[dict get $sizes $key] / 2.0}]
    }
    foreach key $sixth_width_keys {
        on_grid $key [expr {[dict get $sizes $key] / 6.0}]
    }
    foreach device $stacked {
        set gate [expr {[dict get $sizes ${device}_l] / double([dict get $sizes ${device}_stack])}]
        if {$gate > $longest_gate} {
            error "$device gates are $gate um long, past the kit's $longest_gate um bins"
        }
        on_grid ${device}_l $gate
    }

    # R1a is drawn as a top string and a tap, so the tap must leave the top
    # at least one unit. Before the search there is no R1 to check against.
    set r1 [dict get $sizes r1_units]
    set tap [dict get $sizes r1_tap_units]
    if {$r1 ne "" && $tap >= $r1} {
        error "r1_tap_units is $tap, not fewer than the $r1 units of R1"
    }
}

proc hand_sizing::on_grid {key value} {
    variable grid
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$key gives $value um, off the $grid um grid"
    }
}

# the generated file

proc hand_sizing::write_sizing {path sizes} {
    set lines [list "# Generated by design/bg_ua/hand_sizing.tcl; do not edit, run that script again."]
    foreach {key value} $sizes {
        if {$value eq ""} {
            error "no value for $key"
        }
        lappend lines "set $key $value"
    }
    write_file $path [join $lines \n]\n
}

# printing

proc hand_sizing::table {header rows} {
    puts "| [join $header { | }] |"
    puts "|[string repeat { --- |} [llength $header]]"
    foreach row $rows {
        puts "| [join $row { | }] |"
    }
    puts ""
}

proc hand_sizing::heading {text} {
    puts ""
    puts "== $text"
    puts ""
}

proc hand_sizing::run_line {deck folder version} {
    puts "run: ngspice -b design/bg_ua/sizing/$deck in [relative $folder] (ngspice-$version)"
    puts ""
}

# the steps of the flow

proc hand_sizing::hand_figures {} {
    variable vbe_slope
    variable thermal_slope
    variable paper_vd
    variable paper_temperature
    variable paper_m
    variable boltzmann
    variable charge
    variable sizes
    heading "Hand derivation"
    set m [hand_m]
    set n [dict get $sizes n_pnp]
    set ratio [r1_over_r0 $m $n]
    puts [format "m = %.1f mV/K / %.3f mV/K = %.2f, so %.1f" $vbe_slope $thermal_slope $m $m]
    puts [format "R1/R0 = m / ln %d = %.2f, or %.1f units of R1 with R0 of %d units" \
        $n $ratio [expr {$ratio * [dict get $sizes r0_units]}] [dict get $sizes r0_units]]
    set paper [paper_ratio]
    set vt [expr {$boltzmann * $paper_temperature / $charge}]
    puts [format "paper: dVd/dT = -%.1f V / %.0f K = %.2f mV/K, VT ln %d = %.2f mV" \
        $paper_vd $paper_temperature [expr {-1e3 * $paper_vd / $paper_temperature}] $paper_m [expr {1e3 * $vt * log($paper_m)}]]
    puts [format "paper: R2/R1 = (%.1f / %.0f) / ((k/q) ln %d) = %.3f, so %.0f" \
        $paper_vd $paper_temperature $paper_m $paper $paper]
    dict create m $m ratio $ratio paper $paper
}

proc hand_sizing::operating_points {out} {
    variable sizes
    variable target_ptat
    variable temperatures
    set folder [file join $out pnp_op]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder params.spice] [format ".param i_q=%.6e unit_l=%s\n" $target_ptat [dict get $sizes res_l]]
    set log [run_ngspice pnp_op.sp $folder]
    set source [relative [file join $folder pnp_op.dat]]
    set table [parse_table [read_output [file join $folder pnp_op.dat]] $source]
    set rows [rows_at $table temp-sweep $temperatures $source]
    set result [dict create version [ngspice_version $log] folder $folder]
    foreach name {e1 e2 unit unit_tc} {
        set values [column $table v($name) $source]
        foreach temperature $temperatures row $rows {
            dict set result $name $temperature [lindex $values $row]
        }
    }
    foreach temperature $temperatures {
        foreach name {unit unit_tc} {
            dict set result r_$name $temperature [expr {[dict get $result $name $temperature] / $target_ptat}]
        }
    }
    return $result
}

proc hand_sizing::print_operating_points {points} {
    variable sizes
    variable temperatures
    variable target_ptat
    heading "PNP operating points, [format %.3f [expr {1e6 * $target_ptat}]] uA in each of Q1 and Q2"
    run_line pnp_op.sp [dict get $points folder] [dict get $points version]
    set n [dict get $sizes n_pnp]
    set rows {}
    foreach temperature $temperatures {
        set veb1 [dict get $points e1 $temperature]
        set veb2 [dict get $points e2 $temperature]
        lappend rows [list $temperature [format %.4f $veb1] [format %.4f $veb2] \
            [format %.2f [expr {1e3 * ($veb1 - $veb2)}]] [format %.2f [expr {1e3 * [thermal_voltage $temperature] * log($n)}]]]
    }
    table [list "T (C)" "VEB Q1 (V)" "VEB Q2, $n units (V)" "dVBE (mV)" "VT ln $n (mV)"] $rows
    set slope [expr {([dict get $points e1 125] - [dict get $points e1 -40]) / 165.0}]
    puts [format "dVEB/dT of Q1 from -40 to 125 C: %.3f mV/K" [expr {1e3 * $slope}]]
}

proc hand_sizing::unit_figures {points} {
    variable sizes
    variable target_ptat
    set w [dict get $sizes res_w]
    set l [dict get $sizes res_l]
    set r0 [dict get $sizes r0_units]
    set dvbe [expr {[dict get $points e1 27] - [dict get $points e2 27]}]
    set wanted [expr {$dvbe / $target_ptat / $r0}]
    set unit [dict get $points r_unit 27]
    set ptat [ptat_current [dict get $points e1 27] [dict get $points e2 27] $unit $r0]
    dict create dvbe $dvbe wanted $wanted length [length_for $w $wanted] hand [unit_resistance $w $l] \
        simulated $unit ptat $ptat
}

proc hand_sizing::print_unit {points unit} {
    variable sizes
    variable temperatures
    variable target_ptat
    variable ptat_tolerance
    set w [dict get $sizes res_w]
    set l [dict get $sizes res_l]
    set r0 [dict get $sizes r0_units]
    heading "Resistor unit and R0"
    run_line pnp_op.sp [dict get $points folder] [dict get $points version]
    dict with unit {
        puts [format "R0 for %.3f uA: dVBE %.2f mV / %.3f uA = %.1f kohm, %.2f kohm a unit of %d" \
            [expr {1e6 * $target_ptat}] [expr {1e3 * $dvbe}] [expr {1e6 * $target_ptat}] \
            [expr {$r0 * $wanted / 1e3}] [expr {$wanted / 1e3}] $r0]
        puts [format "hand length for that unit at w %s um: %.2f um; drawn l %s um" $w $length $l]
        puts [format "unit of %s by %s um: %.2f kohm by hand, %.2f kohm simulated at 27 C" \
            $w $l [expr {$hand / 1e3}] [expr {$simulated / 1e3}]]
        puts [format "PTAT current dVBE/R0 with R0 = %d units: %.4f uA" $r0 [expr {1e6 * $ptat}]]
    }
    puts ""
    set rows {}
    foreach temperature $temperatures {
        set flat [dict get $points r_unit $temperature]
        set tc [dict get $points r_unit_tc $temperature]
        set hand [expr {[dict get $points r_unit_tc 27] * [unit_tc_ratio $w $l $temperature]}]
        lappend rows [list $temperature [format %.2f [expr {$flat / 1e3}]] [format %.2f [expr {$tc / 1e3}]] [format %.2f [expr {$hand / 1e3}]]]
    }
    table [list "T (C)" "kit unit (kohm)" "unit with tc1 and tc2 (kohm)" "tc1 and tc2 by hand (kohm)"] $rows

    set ptat [dict get $unit ptat]
    if {abs($ptat / $target_ptat - 1) > $ptat_tolerance} {
        error [format "the PTAT current is %.4f uA, more than %.0f %% from %.3f uA" \
            [expr {1e6 * $ptat}] [expr {100 * $ptat_tolerance}] [expr {1e6 * $target_ptat}]]
    }
    foreach temperature $temperatures {
        set tc [dict get $points r_unit_tc $temperature]
        set hand [expr {[dict get $points r_unit_tc 27] * [unit_tc_ratio $w $l $temperature]}]
        if {abs($tc / $hand - 1) > 1e-4} {
            error [format "the unit with tc put back gives %.1f ohm at %s C against %.1f ohm by hand, so ngspice did not apply its tc" $tc $temperature $hand]
        }
    }
}

# first guesses of VREF and the operating point, from the PNP operating point
proc hand_sizing::guess {points unit r1 r2} {
    variable sizes
    set veb1 [dict get $points e1 27]
    set veb2 [dict get $points e2 27]
    set ptat [ptat_current $veb1 $veb2 $unit [dict get $sizes r0_units]]
    set branch [expr {$ptat + $veb1 / ($r1 * $unit)}]
    dict create va $veb1 vref [expr {$branch * $r2 * $unit}]
}

proc hand_sizing::hand_r2 {points unit r1} {
    variable vref_window
    set vref [dict get [guess $points $unit $r1 1] vref]
    lassign $vref_window low high
    expr {max(1, round(($low + $high) / 2.0 / $vref))}
}

# Every point of a core's sweep must be live.
proc hand_sizing::check_live {name temperatures va ptat} {
    variable live_va
    variable live_ptat
    if {[llength $va] != [llength $temperatures] || [llength $ptat] != [llength $temperatures]} {
        error "core $name has [llength $va] and [llength $ptat] values for [llength $temperatures] temperatures"
    }
    foreach temperature $temperatures a $va current $ptat {
        if {$a < $live_va || $current < $live_ptat} {
            error [format "core %s is in its zero-current state at %s C (VA %.3g V, PTAT %.3g A)" $name $temperature $a $current]
        }
    }
}

proc hand_sizing::search {out points unit counts} {
    set folder [file join $out core]
    file delete -force $folder
    file mkdir $folder
    set lines [list "* generated by design/bg_ua/hand_sizing.tcl for design/bg_ua/sizing/core.sp"]
    set cores {}
    foreach variant {flat tc} {
        foreach r1 $counts {
            set r2 [hand_r2 $points $unit $r1]
            set name ${variant}_$r1
            lappend lines {*}[core_lines $name $variant $r1 $r2 $unit [guess $points $unit $r1 $r2]]
            dict set cores $name [list $variant $r1 $r2]
        }
    }
    write_file [file join $folder cores.spice] [join $lines \n]\n
    set log [run_ngspice core.sp $folder]

    # 27 C starts both sweeps and is kept once
    set merged [dict create temp {}]
    foreach part {hot cold} {
        set path [file join $folder $part.dat]
        set table [parse_table [read_output $path] [relative $path]]
        set sweep [column $table temp-sweep [relative $path]]
        set keep {}
        set index 0
        foreach temperature $sweep {
            if {[lsearch -exact -real [dict get $merged temp] $temperature] < 0} {
                lappend keep $index
                dict lappend merged temp $temperature
            }
            incr index
        }
        dict for {name details} $cores {
            foreach {key vector} [list va a_$name vref vref_$name ptat vr0_$name#branch branch vr2_$name#branch] {
                set values [column $table $vector [relative $path]]
                dict lappend merged $name.$key {*}[lmap index $keep {lindex $values $index}]
            }
        }
    }
    set temperatures [dict get $merged temp]
    set index27 [lsearch -exact -real $temperatures 27]
    set index125 [lsearch -exact -real $temperatures 125]
    if {$index27 < 0 || $index125 < 0 || [lsearch -exact -real $temperatures -40] < 0} {
        error "the core sweeps do not reach -40, 27 and 125 C"
    }

    set results [dict create]
    dict for {name details} $cores {
        lassign $details variant r1 r2
        check_live $name $temperatures [dict get $merged $name.va] [dict get $merged $name.ptat]
        set vref [dict get $merged $name.vref]
        set branch [dict get $merged $name.branch]
        dict set results $name [dict create variant $variant r1 $r1 r2 $r2 tc [box_tc $vref] \
            vref27 [lindex $vref $index27] ptat27 [lindex [dict get $merged $name.ptat] $index27] \
            branch27 [lindex $branch $index27] branch125 [lindex $branch $index125]]
    }
    dict create version [ngspice_version $log] folder $folder results $results
}

proc hand_sizing::print_search {search counts} {
    heading "Box TC from -40 to 125 C against the R1 count (R1a = R1b)"
    run_line core.sp [dict get $search folder] [dict get $search version]
    set results [dict get $search results]
    set rows {}
    set picks {}
    foreach r1 $counts {
        set flat [dict get $results flat_$r1]
        set tc [dict get $results tc_$r1]
        lappend rows [list $r1 [dict get $flat r2] [format %.4f [dict get $flat vref27]] \
            [format %.1f [dict get $flat tc]] [format %.4f [dict get $tc vref27]] [format %.1f [dict get $tc tc]]]
        lappend picks [list $r1 [dict get $flat tc] [dict get $tc tc]]
    }
    table {"R1 units" "R2 units" "VREF at 27 C, kit (V)" "TC, kit (ppm/C)" "VREF at 27 C, tc1 (V)" "TC, tc1 (ppm/C)"} $rows
    return $picks
}

# weights of each error on VREF, from copies of the picked core at 27 C
proc hand_sizing::weights {out points unit r1 r2} {
    variable errors
    variable relative_step
    variable voltage_step
    set folder [file join $out weights]
    file delete -force $folder
    file mkdir $folder
    set guess [guess $points $unit $r1 $r2]
    set lines [list "* generated by design/bg_ua/hand_sizing.tcl for design/bg_ua/sizing/weights.sp"]
    lappend lines {*}[core_lines nominal flat $r1 $r2 $unit $guess]
    dict for {name details} $errors {
        lassign $details key kind
        set step [expr {$kind eq "relative" ? $relative_step : $voltage_step}]
        foreach sign {up down} factor {1 -1} {
            lappend lines {*}[core_lines ${name}_$sign flat $r1 $r2 $unit $guess [list $key [expr {$factor * $step}]]]
        }
    }
    write_file [file join $folder cores.spice] [join $lines \n]\n
    set log [run_ngspice weights.sp $folder]
    set source [relative [file join $folder weights.log]]
    set values [parse_values $log $source]

    set nominal [value $values nominal vref_nominal $source]
    set result [dict create version [ngspice_version $log] folder $folder vref $nominal \
        branch [value $values nominal vr2_nominal#branch $source] \
        ptat [value $values nominal vr0_nominal#branch $source] weights {}]
    dict for {name details} $errors {
        lassign $details key kind
        set up [value $values nominal vref_${name}_up $source]
        set down [value $values nominal vref_${name}_down $source]
        # % of VREF per % of error, or per mV
        set step [expr {$kind eq "relative" ? 100 * $relative_step : 1e3 * $voltage_step}]
        dict set result weights $name [expr {100 * ($up - $down) / (2 * $step * $nominal)}]
    }
    return $result
}

proc hand_sizing::print_weights {weights} {
    variable first_weights
    variable errors
    heading "Weights on VREF from the sizing core at 27 C"
    run_line weights.sp [dict get $weights folder] [dict get $weights version]
    set labels {
        mp1 {MP1 current, % per %} mp2 {MP2 current, % per %} mp3 {MP3 current, % per %}
        offset {amplifier offset, % per mV} q1 {VEB of Q1, % per mV} q2 {VEB of Q2, % per mV}
        r0 {R0, % per %} r1a {R1a, % per %} r1b {R1b, % per %} r2 {R2, % per %}
    }
    set rows {}
    dict for {name details} $errors {
        set first [expr {[dict exists $first_weights $name] ? [dict get $first_weights $name] : "-"}]
        lappend rows [list [dict get $labels $name] [format %+.3f [dict get $weights weights $name]] $first]
    }
    table {"Error" "Weight from the core" "First estimate"} $rows
    puts [format "nominal VREF %.4f V, branch current %.4f uA, PTAT current %.4f uA" \
        [dict get $weights vref] [expr {1e6 * [dict get $weights branch]}] [expr {1e6 * [dict get $weights ptat]}]]
}

# One finger of each MOS device as parts.tcl draws it, at its share of the
# core branch current, and one unit of the resistor and of the PNP.
proc hand_sizing::sample_groups {branch ptat} {
    variable sizes
    variable lvt
    variable nfet
    variable pair_share
    variable sink_share
    variable load_share
    dict with sizes {
        set groups [list \
            res [list kind res current $ptat] \
            mp [list kind pfet model $lvt w [expr {$mp_w / 2.0}] gate [expr {$mp_l / double($mp_stack)}] gates $mp_stack \
                current [expr {$branch / 2.0}]] \
            pair [list kind pfet model $lvt w $pair_w gate [expr {$pair_l / double($pair_stack)}] gates $pair_stack \
                current [expr {$branch * $pair_share / $pair_fingers}]] \
            sink [list kind nfet model $nfet w [expr {$sink_w / 2.0}] gate [expr {$sink_l / double($sink_stack)}] gates $sink_stack \
                current [expr {$branch * $sink_share / 2.0}]] \
            load [list kind pfet model $lvt w $load_w gate [expr {$load_l / double($load_stack)}] gates $load_stack \
                current [expr {$branch * $load_share / $load_fingers}]] \
            pnp [list kind pnp current $ptat]]
    }
    return $groups
}

proc hand_sizing::sample_lines {groups} {
    variable samples
    variable sizes
    set lines [list "* generated by design/bg_ua/hand_sizing.tcl for design/bg_ua/sizing/mismatch.sp"]
    dict for {group details} $groups {
        set current [format %.6e [dict get $details current]]
        lappend lines "" ".subckt sample_$group vdd scale"
        switch [dict get $details kind] {
            res {
                lappend lines "Gbias 0 top scale 0 $current"
                lappend lines "X1 top 0 0 [kit_unit [dict get $sizes res_w]] l=[dict get $sizes res_l]"
            }
            pnp {
                lappend lines "Gbias 0 top scale 0 $current"
                lappend lines "X1 0 0 top sky130_fd_pr__pnp_05v5_W3p40L3p40"
            }
            pfet {
                lappend lines "Gbias top 0 scale 0 $current"
                set gates [dict get $details gates]
                for {set index 1} {$index <= $gates} {incr index} {
                    set source [expr {$index == 1 ? "vdd" : "n[expr {$index - 1}]"}]
                    set drain [expr {$index == $gates ? "top" : "n$index"}]
                    lappend lines "X$index $drain top $source vdd [dict get $details model] w=[dict get $details w] l=[dict get $details gate]"
                }
            }
            nfet {
                lappend lines "Gbias 0 top scale 0 $current"
                set gates [dict get $details gates]
                for {set index 1} {$index <= $gates} {incr index} {
                    set source [expr {$index == 1 ? "0" : "n[expr {$index - 1}]"}]
                    set drain [expr {$index == $gates ? "top" : "n$index"}]
                    lappend lines "X$index $drain top $source 0 [dict get $details model] w=[dict get $details w] l=[dict get $details gate]"
                }
            }
        }
        lappend lines ".ends sample_$group"
    }
    lappend lines ""
    dict for {group details} $groups {
        set saves {}
        for {set index 1} {$index <= $samples} {incr index} {
            lappend lines "X${group}_$index vdd scale sample_$group"
            lappend saves "v(x${group}_$index.top)"
        }
        lappend lines ".save [join $saves]"
    }
    return $lines
}

# The measured figure of each sample: R in ohm, VEB, VSG or VGS in V.
proc hand_sizing::sample_values {values pass group details source} {
    variable samples
    variable supply
    set list {}
    for {set index 1} {$index <= $samples} {incr index} {
        set top [value $values $pass x${group}_$index.top $source]
        switch [dict get $details kind] {
            res {lappend list [expr {$top / [dict get $details current]}]}
            pfet {lappend list [expr {$supply - $top}]}
            default {lappend list $top}
        }
    }
    return $list
}

proc hand_sizing::mismatch {out branch ptat} {
    variable samples
    variable raise
    variable sizes
    set folder [file join $out mismatch]
    file delete -force $folder
    file mkdir $folder
    set groups [sample_groups $branch $ptat]
    write_file [file join $folder samples.spice] [join [sample_lines $groups] \n]\n
    set log [run_ngspice mismatch.sp $folder]
    set source [relative [file join $folder mismatch.log]]
    set values [parse_values $log $source]

    set w [dict get $sizes res_w]
    set l [dict get $sizes res_l]
    set result [dict create version [ngspice_version $log] folder $folder groups $groups]
    dict for {group details} $groups {
        set nominal [sample_values $values nominal $group $details $source]
        set raised [sample_values $values raised $group $details $source]
        if {[llength [lsort -unique -real $nominal]] != $samples} {
            error "$source: the $samples samples of $group are not all different, so mismatch was off"
        }
        set spread [sigma $nominal]
        set row [dict create mean [mean $nominal] sigma $spread]
        switch [dict get $details kind] {
            res {
                dict set row relative [expr {$spread / [mean $nominal]}]
                dict set row coefficient [expr {100 * $spread / [mean $nominal] * sqrt($w * $l)}]
            }
            pfet - nfet {
                set gm_id {}
                foreach low $nominal high $raised {
                    if {$high <= $low} {
                        error "$source: a $group sample did not raise its VGS with its current"
                    }
                    lappend gm_id [expr {log($raise) / ($high - $low)}]
                }
                set area [expr {[dict get $details w] * [dict get $details gate] * [dict get $details gates]}]
                dict set row gm_id [mean $gm_id]
                dict set row area $area
                dict set row coefficient [expr {1e3 * $spread * sqrt($area)}]
            }
        }
        dict set result $group $row
    }
    return $result
}

proc hand_sizing::print_mismatch {mismatch} {
    variable samples
    variable kit_coefficients
    variable sizes
    heading "Mismatch coefficients, $samples samples each at tt_mm, 27 C"
    run_line mismatch.sp [dict get $mismatch folder] [dict get $mismatch version]
    set groups [dict get $mismatch groups]
    set rows {}
    dict for {group details} $groups {
        set row [dict get $mismatch $group]
        set current [format %.4f [expr {1e6 * [dict get $details current]}]]
        switch [dict get $details kind] {
            res {
                lappend rows [list "res_xhigh_po unit" "[dict get $sizes res_w] x [dict get $sizes res_l] um" $current \
                    [format "%.3f %% of %.2f kohm" [expr {100 * [dict get $row relative]}] [expr {[dict get $row mean] / 1e3}]] \
                    [format "%.2f %%*um" [dict get $row coefficient]] "[dict get $kit_coefficients res] %*um" -]
            }
            pnp {
                lappend rows [list "pnp_05v5 unit" "W3p40L3p40" $current \
                    [format "%.4f mV of VEB" [expr {1e3 * [dict get $row sigma]}]] - - -]
            }
            pfet - nfet {
                set kit [expr {[dict get $details kind] eq "pfet" ? [dict get $kit_coefficients lvt] : [dict get $kit_coefficients nfet]}]
                set model [string map {sky130_fd_pr__ ""} [dict get $details model]]
                lappend rows [list "$model $group finger" \
                    "W [dict get $details w] um, [dict get $details gates] x L [dict get $details gate] um" $current \
                    [format "%.3f mV of VGS" [expr {1e3 * [dict get $row sigma]}]] \
                    [format "%.2f mV*um" [dict get $row coefficient]] "$kit mV*um" [format %.1f [dict get $row gm_id]]]
            }
        }
    }
    table {"Device" "Size" "Bias (uA)" "Sigma" "Coefficient" "Kit" "gm/Id (1/V)"} $rows
}

# The VREF spread budget: one row a source, sigma in % of VREF.
proc hand_sizing::budget {mismatch weights unit} {
    variable sizes
    variable load_share
    variable pair_share
    variable sink_share
    set weight [dict get $weights weights]
    set branch [dict get $weights branch]
    set resistor [dict get $mismatch res relative]
    dict with sizes {}

    set mp_coefficient [expr {[dict get $mismatch mp coefficient] * 1e-3}]
    set pair_coefficient [expr {[dict get $mismatch pair coefficient] * 1e-3}]
    set sink_coefficient [expr {[dict get $mismatch sink coefficient] * 1e-3}]
    set load_coefficient [expr {[dict get $mismatch load coefficient] * 1e-3}]
    set mp_gm [dict get $mismatch mp gm_id]
    set pair_gm [dict get $mismatch pair gm_id]
    set sink_gm [dict get $mismatch sink gm_id]
    set load_gm [dict get $mismatch load gm_id]
    set offset_weight [expr {abs([dict get $weight offset])}]

    set rows {}

    # input pair, offset in V
    set side_area [expr {$pair_w * $pair_fingers * $pair_l}]
    set offset [expr {sqrt(2) * $pair_coefficient / sqrt($side_area)}]
    lappend rows [list "input pair, lvt" [format "%.0f um2 a side" $side_area] [expr {$offset_weight * 1e3 * $offset}]]

    # folding sinks with their Rn, referred to the input through the pair
    set sink_area [expr {$sink_w * $sink_l}]
    set drop [expr {$branch * $sink_share * $rn_units * $unit}]
    set sink [degenerated [expr {$sink_coefficient / sqrt($sink_area)}] [expr {$resistor / sqrt($rn_units)}] $sink_gm $drop]
    set offset [expr {sqrt(2) * $sink * ($sink_share / $pair_share) / $pair_gm}]
    lappend rows [list "folding sinks, nfet, Rn $rn_units units" [format "%.0f um2, I*Rn %.3f V" $sink_area $drop] [expr {$offset_weight * 1e3 * $offset}]]

    # cascode loads with their Rl
    set load_area [expr {$load_w * $load_fingers * $load_l}]
    set drop [expr {$branch * $load_share * $rl_units * $unit}]
    set load [degenerated [expr {$load_coefficient / sqrt($load_area)}] [expr {$resistor / sqrt($rl_units)}] $load_gm $drop]
    set offset [expr {sqrt(2) * $load * ($load_share / $pair_share) / $pair_gm}]
    lappend rows [list "cascode loads, lvt, Rl $rl_units units" [format "%.0f um2, I*Rl %.3f V" $load_area $drop] [expr {$offset_weight * 1e3 * $offset}]]

    # MP1 to MP3 with their Rs
    set mp_area [expr {$mp_w * $mp_l}]
    set drop [expr {$branch * $rs_units * $unit}]
    set mp [degenerated [expr {$mp_coefficient / sqrt($mp_area)}] [expr {$resistor / sqrt($rs_units)}] $mp_gm $drop]
    set gain [root_sum_square [list [dict get $weight mp1] [dict get $weight mp2] [dict get $weight mp3]]]
    lappend rows [list "MP1 to MP3 with Rs $rs_units units" [format "%.0f um2, I*Rs %.3f V" $mp_area $drop] [expr {$gain * 100 * $mp}]]

    # resistors
    set r1 $r1_units
    set r2 $r2_units
    lappend rows [list "R0, $r0_units units" [format "%.0f um2 a unit" [expr {$res_w * $res_l}]] \
        [expr {abs([dict get $weight r0]) * 100 * $resistor / sqrt($r0_units)}]]
    lappend rows [list "R1a and R1b, $r1 units each" "" \
        [expr {[root_sum_square [list [dict get $weight r1a] [dict get $weight r1b]]] * 100 * $resistor / sqrt($r1)}]]
    lappend rows [list "R2, $r2 units" "" [expr {abs([dict get $weight r2]) * 100 * $resistor / sqrt($r2)}]]

    # PNPs, in mV of VEB
    set veb [expr {1e3 * [dict get $mismatch pnp sigma]}]
    lappend rows [list "VEB of Q1 and Q2" "1 and $n_pnp units" \
        [root_sum_square [list [expr {[dict get $weight q1] * $veb}] [expr {[dict get $weight q2] * $veb / sqrt($n_pnp)}]]]]

    set total [root_sum_square [lmap row $rows {lindex $row 2}]]
    dict create rows $rows total $total
}

proc hand_sizing::print_budget {budget mismatch weights} {
    variable spread_target
    variable spread_limit
    heading "VREF spread budget, sigma in % of VREF"
    puts "runs: [relative [dict get $mismatch folder]] for the coefficients, [relative [dict get $weights folder]] for the weights"
    puts ""
    set rows [lmap row [dict get $budget rows] {lreplace $row 2 2 [format %.3f [lindex $row 2]]}]
    lappend rows [list "total, root sum of squares" "" [format %.3f [dict get $budget total]]]
    table {"Source" "Size" "Sigma of VREF (%)"} $rows
    set total [dict get $budget total]
    if {$total > $spread_limit} {
        puts [format "the total of %.3f %% is over the %.2f %% limit" $total $spread_limit]
    } elseif {$total > $spread_target} {
        puts [format "the total of %.3f %% meets the %.2f %% limit but not the %.2f %% target" $total $spread_limit $spread_target]
    } else {
        puts [format "the total of %.3f %% meets the %.2f %% target" $total $spread_target]
    }
}

# supply current: the budget at 27 C follows the simulated core current to
# 125 C, then the hand factor for tc1
proc hand_sizing::supply_rows {ratio} {
    variable supply_budget
    set factor [tc_current_factor 125]
    set rows {}
    set totals {0.0 0.0 0.0}
    foreach {name current} $supply_budget {
        set flat [expr {$current * $ratio}]
        set tc [expr {$flat * $factor}]
        lappend rows [list $name $current $flat $tc]
        set totals [list [expr {[lindex $totals 0] + $current}] [expr {[lindex $totals 1] + $flat}] [expr {[lindex $totals 2] + $tc}]]
    }
    lappend rows [list total {*}$totals]
    return $rows
}

proc hand_sizing::print_supply {search r1} {
    variable supply_limit
    variable tc1
    heading "Supply current at 125 C"
    run_line core.sp [dict get $search folder] [dict get $search version]
    set flat [dict get $search results flat_$r1]
    set tc [dict get $search results tc_$r1]
    set ratio [expr {[dict get $flat branch125] / [dict get $flat branch27]}]
    set factor [tc_current_factor 125]
    puts [format "core branch current, kit units: %.4f uA at 27 C, %.4f uA at 125 C (x %.4f)" \
        [expr {1e6 * [dict get $flat branch27]}] [expr {1e6 * [dict get $flat branch125]}] $ratio]
    puts [format "hand factor for tc1 = %.3g/K at 125 C: 1/(1 + tc1 x 98) = %.4f" $tc1 $factor]
    puts [format "core with tc1 and tc2 put back: %.4f uA at 125 C, x %.4f on the kit's 27 C figure" \
        [expr {1e6 * [dict get $tc branch125]}] [expr {[dict get $tc branch125] / [dict get $flat branch27]}]]
    puts ""
    set rows [supply_rows $ratio]
    table {"Branch" "27 C (uA)" "125 C, kit (uA)" "125 C, tc1 by hand (uA)"} \
        [lmap row $rows {list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {format %.2f $value}]}]
    set total [lindex $rows end 3]
    if {$total > $supply_limit} {
        puts [format "%.2f uA at 125 C with tc1 is over the %.1f uA limit" $total $supply_limit]
    } else {
        puts [format "%.2f uA at 125 C with tc1, under the %.1f uA limit" $total $supply_limit]
    }
    return $total
}

proc hand_sizing::main {arguments} {
    variable sizes
    variable default_out
    variable sizing_file
    variable r1_counts
    variable tc_limit
    variable vref_window
    variable spread_limit
    variable ptat_tolerance

    set out $default_out
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -out {
                if {[llength $arguments] == 0} {
                    error "-out needs a folder"
                }
                set arguments [lassign $arguments out]
                set out [file normalize $out]
            }
            default {
                error "unknown option $option (allowed: -out DIR)"
            }
        }
    }
    check_sizes $sizes
    file mkdir $out

    hand_figures

    set points [operating_points $out]
    print_operating_points $points
    set unit [unit_figures $points]
    print_unit $points $unit
    set unit_ohm [dict get $unit simulated]

    set search [search $out $points $unit_ohm $r1_counts]
    set picks [print_search $search $r1_counts]
    set r1 [pick_count $picks $tc_limit]
    set flat [dict get $search results flat_$r1]
    set tc [dict get $search results tc_$r1]
    puts [format "pick: R1 = %d units, %.1f ppm/C as ngspice simulates the kit and %.1f ppm/C with tc1 put back (limit %.0f)" \
        $r1 [dict get $flat tc] [dict get $tc tc] $tc_limit]
    set r2 [choose_r2 [expr {[dict get $flat vref27] / [dict get $flat r2]}] $vref_window]
    puts [format "R2 = %d units for VREF in %.2f to %.2f V" $r2 {*}$vref_window]
    set deviation [check_ptat [dict get $unit ptat] [dict get $flat ptat27] $ptat_tolerance]
    puts [format "PTAT current in the core at 27 C: %.4f uA, %+.2f %% from the hand value" \
        [expr {1e6 * [dict get $flat ptat27]}] [expr {100 * $deviation}]]
    dict set sizes r1_units $r1
    dict set sizes r2_units $r2
    check_sizes $sizes

    set weights [weights $out $points $unit_ohm $r1 $r2]
    print_weights $weights
    lassign $vref_window low high
    if {[dict get $weights vref] < $low || [dict get $weights vref] > $high} {
        error [format "the picked core gives VREF %.4f V, outside %.2f to %.2f V" [dict get $weights vref] $low $high]
    }

    set mismatch [mismatch $out [dict get $weights branch] [dict get $weights ptat]]
    print_mismatch $mismatch
    set budget [budget $mismatch $weights $unit_ohm]
    print_budget $budget $mismatch $weights

    print_supply $search $r1

    if {[dict get $budget total] > $spread_limit} {
        error [format "the VREF spread budget of %.3f %% is over the %.2f %% limit, so %s is left as it was" \
            [dict get $budget total] $spread_limit [relative $sizing_file]]
    }
    write_sizing $sizing_file $sizes
    heading "Result"
    puts "wrote [relative $sizing_file]: R1 $r1 units, R2 $r2 units"
}

if {[info script] eq $::argv0} {
    if {[catch {hand_sizing::main $argv} message]} {
        puts stderr "hand_sizing: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# pfet_01v8_lvt pair offset and nfet_01v8 mirror spread, hand and 40-sample mismatch

namespace eval mos_mismatch {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build mos_mismatch]
    variable document [file join $root doc mos_mismatch.md]

    variable samples 40

    # A 40-sample sigma scatters by about 11 %, so 1.5 times either way is
    # more than three of its own sigmas and only a real fault lands outside.
    variable sigma_factor 1.5

    # probe currents sit this factor either side of the bias
    variable probe_step 1.01

    # delvto put on every instance of the shift probe, in V
    variable shift 1e-3

    # nominal values of one kind must agree to this fraction
    variable nominal_tolerance 1e-9

    variable devices {
        pfet {
            deck mos_mismatch_pfet.sp
            model sky130_fd_pr__pfet_01v8_lvt
            coefficient 1.089e-02
            w 25 l 20 fingers 4 stack 2
            current 150e-9
            bias_lines {{.subckt lvt_diode vdd i=150n} {Xshift vdd lvt_diode}}
        }
        nfet {
            deck mos_mismatch_nfet.sp
            model sky130_fd_pr__nfet_01v8
            coefficient 3.356e-03
            w 10 l 12.5 fingers 2 stack 2
            current 100e-9
            bias_lines {{I1 vdd ref 100n} {Iref vdd gate 100n} {.subckt diode vdd i=100n}}
        }
    }

    # The hand calculation rests on these lines of the kit.
    variable global_lines {
        {+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03}
        {+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02}
    }
    variable fet_lines {
        {+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}}
        {+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}}
        {+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc)*(0.005*8/l+0.995)*(0.008*7/w+0.992)*(0.0006*56/(w*l)+0.9994)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc}}
    }
}

# the kit

proc mos_mismatch::pdk_file {args} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A {*}$args]
    if {![file readable $path]} {
        error "can't read $path (check PDK_ROOT)"
    }
    return $path
}

proc mos_mismatch::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc mos_mismatch::require_lines {path text lines} {
    foreach line $lines {
        if {[string first $line $text] < 0} {
            error "the kit no longer holds \"$line\" ($path), so the hand calculation needs a new look"
        }
    }
}

# The body of one subcircuit, from its .subckt line to the next .subckt.
proc mos_mismatch::subckt_text {text name} {
    if {![regexp -line -indices "^\\.subckt\\s+$name\\s+d g s b\\M.*\$" $text where]} {
        error "no subcircuit $name in the kit's models"
    }
    set start [lindex $where 0]
    set end [string first "\n.subckt" $text [lindex $where 1]]
    if {$end < 0} {
        set end [string length $text]
    }
    string range $text $start $end
}

# Mismatch must enter a device in exactly one live line, the Vth term.
proc mos_mismatch::check_mismatch_terms {text name} {
    set live 0
    foreach line [split [subckt_text $text $name] \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        if {[string first MC_MM_SWITCH $line] >= 0} {
            incr live
        }
    }
    if {$live != 1} {
        error "$name has $live live mismatch lines in the kit, 1 expected, so the hand calculation misses a term"
    }
}

# The decks load tt_mm and take the nominal pass by setting MC_MM_SWITCH=0,
# which stands for tt only while the two sections differ in that line alone.
proc mos_mismatch::section_lines {text section} {
    set inside 0
    set body {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ".lib $section"} {
            set inside 1
            continue
        }
        if {$inside && $line eq ".endl $section"} {
            return $body
        }
        if {$inside} {
            lappend body $line
        }
    }
    error "no complete section $section in sky130.lib.spice"
}

proc mos_mismatch::check_sections {text} {
    set tt [section_lines $text tt]
    set mm [section_lines $text tt_mm]
    if {[llength $tt] != [llength $mm]} {
        error "sections tt and tt_mm of sky130.lib.spice differ in length"
    }
    foreach a $tt b $mm {
        if {$a eq $b} {
            continue
        }
        if {$a eq ".param MC_MM_SWITCH=0" && $b eq ".param MC_MM_SWITCH=1"} {
            continue
        }
        error "sections tt and tt_mm of sky130.lib.spice differ in \"$a\" against \"$b\", so MC_MM_SWITCH=0 is not tt"
    }
}

proc mos_mismatch::check_kit {} {
    variable global_lines
    variable fet_lines
    variable devices

    set path [pdk_file libs.tech combined continuous models_global.spice]
    require_lines $path [read_text $path] $global_lines

    set path [pdk_file libs.tech combined continuous models_fet.spice]
    set text [read_text $path]
    require_lines $path $text $fet_lines
    dict for {device entry} $devices {
        check_mismatch_terms $text [dict get $entry model]
    }

    check_sections [read_text [pdk_file libs.tech combined sky130.lib.spice]]
}

# hand calculation

# The kit scales the whole nfet_01v8 Vth term, mismatch included, by a
# geometry factor. The pfet_01v8_lvt mismatch term is added unscaled.
proc mos_mismatch::geometry_factor {device w l} {
    switch $device {
        pfet {return 1.0}
        nfet {
            expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}
        }
        default {error "unknown device $device"}
    }
}

proc mos_mismatch::spec {device key} {
    variable devices
    dict get $devices $device $key
}

proc mos_mismatch::instances {device} {
    expr {[spec $device fingers] * [spec $device stack]}
}

# sigma of one instance's delvto, in V (w and l in um)
proc mos_mismatch::instance_sigma {device} {
    set w [spec $device w]
    set l [spec $device l]
    expr {[spec $device coefficient] * [geometry_factor $device $w $l] / sqrt($w * $l)}
}

# A device of k equal instances shifts by the mean of its k draws.
proc mos_mismatch::device_sigma {device} {
    expr {[instance_sigma $device] / sqrt([instances $device])}
}

proc mos_mismatch::area {device} {
    expr {[spec $device w] * [spec $device l] * [instances $device]}
}

# parsing

proc mos_mismatch::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Lines that start with sample_, nominal_ or shifted_ must parse whole.
# Returns a dict: pass, then vector name without the pass, then the value
# as printed.
proc mos_mismatch::parse_output {text} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp -nocase {^\s*(error|warning)} $line]} {
            error "ngspice reported \"$line\""
        }
        if {![regexp {^(sample|nominal|shifted)_} $line]} {
            continue
        }
        if {![regexp {^(sample|nominal|shifted)_([a-z][a-z0-9_]*) =\s*(.*)$} $line -> pass key value]} {
            error "unparsed line \"$line\""
        }
        if {$value eq ""} {
            error "no value in \"$line\""
        }
        if {![number $value]} {
            error "not a finite number in \"$line\""
        }
        if {[dict exists $values $pass $key]} {
            error "${pass}_$key printed twice"
        }
        dict set values $pass $key $value
    }
    return $values
}

proc mos_mismatch::value {values pass key} {
    if {![dict exists $values $pass $key]} {
        error "no ${pass}_$key in the output"
    }
    dict get $values $pass $key
}

# values 1 to count of one quantity, in sample order
proc mos_mismatch::series {values pass quantity count} {
    set found 0
    if {[dict exists $values $pass]} {
        foreach key [dict keys [dict get $values $pass]] {
            if {[regexp "^${quantity}_\[0-9\]+\$" $key]} {
                incr found
            }
        }
    }
    if {$found != $count} {
        error "$found $pass values of $quantity, $count needed"
    }
    set series {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend series [value $values $pass ${quantity}_$index]
    }
    return $series
}

# delvto of every instance of one group, one list of k values a sample
proc mos_mismatch::draws {values pass group count instances} {
    set found 0
    if {[dict exists $values $pass]} {
        foreach key [dict keys [dict get $values $pass]] {
            if {[regexp "^delvto_${group}_\[0-9\]+_\[0-9\]+\$" $key]} {
                incr found
            }
        }
    }
    set needed [expr {$count * $instances}]
    if {$found != $needed} {
        error "$found $pass delvto values of group $group, $needed needed"
    }
    set draws {}
    for {set index 1} {$index <= $count} {incr index} {
        set device {}
        for {set instance 1} {$instance <= $instances} {incr instance} {
            lappend device [value $values $pass delvto_${group}_${index}_$instance]
        }
        lappend draws $device
    }
    return $draws
}

# statistics

proc mos_mismatch::mean {values} {
    if {[llength $values] < 1} {
        error "mean of no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# sample standard deviation, n - 1 in the denominator
proc mos_mismatch::sigma {values} {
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

proc mos_mismatch::difference {first second} {
    lmap a $first b $second {expr {$a - $b}}
}

# mean of instances at one gate position (1 drain end, 2 source end)
proc mos_mismatch::position_mean {device position stack} {
    set picked {}
    for {set index [expr {$position - 1}]} {$index < [llength $device]} {incr index $stack} {
        lappend picked [lindex $device $index]
    }
    mean $picked
}

# Least squares of y on x1, x2 and a constant, returns {w1 w2 constant}.
proc mos_mismatch::fit_weights {points targets} {
    if {[llength $points] != [llength $targets] || [llength $points] < 4} {
        error "a fit of three weights needs four points or more, one target each"
    }
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            set normal($row,$column) 0.0
        }
    }
    foreach point $points target $targets {
        set x [list {*}$point 1.0]
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) + [lindex $x $row] * [lindex $x $column]}]
            }
            set normal($row,3) [expr {$normal($row,3) + [lindex $x $row] * $target}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < 3} {incr row} {
            if {abs($normal($row,$pivot)) > abs($normal($best,$pivot))} {
                set best $row
            }
        }
        if {abs($normal($best,$pivot)) < 1e-300} {
            error "the fit is singular"
        }
        if {$best != $pivot} {
            for {set column 0} {$column < 4} {incr column} {
                set swap $normal($pivot,$column)
                set normal($pivot,$column) $normal($best,$column)
                set normal($best,$column) $swap
            }
        }
        for {set row [expr {$pivot + 1}]} {$row < 3} {incr row} {
            set factor [expr {$normal($row,$pivot) / $normal($pivot,$pivot)}]
            for {set column $pivot} {$column < 4} {incr column} {
                set normal($row,$column) [expr {$normal($row,$column) - $factor * $normal($pivot,$column)}]
            }
        }
    }
    set result {0.0 0.0 0.0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum $normal($row,3)
        for {set column [expr {$row + 1}]} {$column < 3} {incr column} {
            set sum [expr {$sum - $normal($row,$column) * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / $normal($row,$row)}]
    }
    return $result
}

# checks

# Every instance must draw its own value, so no two may be equal.
proc mos_mismatch::check_distinct {label values} {
    set distinct [llength [lsort -unique -real $values]]
    if {$distinct != [llength $values]} {
        error "only $distinct distinct values among [llength $values] of $label, so the draws are not independent"
    }
}

# With mismatch off every copy must give the same value.
proc mos_mismatch::check_equal {label values} {
    variable nominal_tolerance
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$high - $low > $nominal_tolerance * max(abs($low), abs($high))} {
        error "nominal values of $label differ ($low to $high), so mismatch was not off"
    }
}

proc mos_mismatch::check_zero {label values} {
    foreach value $values {
        if {$value != 0} {
            error "nominal delvto of $label is $value, not 0, so mismatch was not off"
        }
    }
}

proc mos_mismatch::check_sigma {label hand simulated} {
    variable sigma_factor
    if {!($hand > 0) || !($simulated > 0)} {
        error "$label: sigma $simulated against $hand by hand, both must be above 0"
    }
    set ratio [expr {$simulated / $hand}]
    if {$ratio > $sigma_factor || $ratio < 1.0 / $sigma_factor} {
        error [format "%s: sample sigma %.4g against %.4g by hand (ratio %.2f, limit %.2f)" \
            $label $simulated $hand $ratio $sigma_factor]
    }
    return $ratio
}

# A second run with the same seed must print every value again, digit for digit.
proc mos_mismatch::check_repeat {label first second} {
    foreach pass [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        foreach run {first second} {
            if {![dict exists [set $run] $pass]} {
                error "$label: the $run run printed no $pass values"
            }
        }
        set one [dict get $first $pass]
        set two [dict get $second $pass]
        if {[dict size $one] != [dict size $two]} {
            error "$label: the runs printed [dict size $one] and [dict size $two] $pass values"
        }
        dict for {key value} $one {
            if {![dict exists $two $key]} {
                error "$label: ${pass}_$key is missing from the second run"
            }
            if {[dict get $two $key] ne $value} {
                error "$label: ${pass}_$key is $value in one run and [dict get $two $key] in the other, so the seed did not hold"
            }
        }
    }
}

# the row whose sample sigma lies furthest from the hand value, either way
proc mos_mismatch::worst_row {rows} {
    set worst ""
    set distance -1.0
    foreach row $rows {
        set ratio [expr {[dict get $row sigma] / [dict get $row hand]}]
        if {abs(log($ratio)) > $distance} {
            set distance [expr {abs(log($ratio))}]
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "no rows"
    }
    return $worst
}

# figures

# gm/Id from two diode probes at probe_step either side of the bias
proc mos_mismatch::gm_over_id {low high} {
    variable probe_step
    set step [expr {abs($high - $low)}]
    if {!($step > 0)} {
        error "the gm/Id probes gave the same voltage ($low V)"
    }
    expr {2 * log($probe_step) / $step}
}

proc mos_mismatch::pfet_figures {values} {
    variable samples
    variable shift
    set instances [instances pfet]
    set stack [spec pfet stack]

    foreach side {a b} {
        set nominal($side) [series $values nominal vgs_$side $samples]
        check_equal "VGS of side $side" $nominal($side)
        check_zero "side $side" [concat {*}[draws $values nominal $side $samples $instances]]
        set vgs($side) [series $values sample vgs_$side $samples]
        check_distinct "VGS of side $side" $vgs($side)
        set draws($side) [draws $values sample $side $samples $instances]
        set shifts($side) [lmap device $draws($side) {mean $device}]
    }
    set all [concat {*}$draws(a) {*}$draws(b)]
    check_distinct "the pfet_01v8_lvt instances" $all
    set vgs_nominal [lindex $nominal(a) 0]
    check_equal "VGS of both sides" [list $vgs_nominal [lindex $nominal(b) 0] [value $values nominal probe_shift]]

    set gm_id [gm_over_id [value $values nominal probe_low] [value $values nominal probe_high]]

    # A pfet's positive delvto lowers its VGS.
    set slope [expr {-([value $values shifted probe_shift] - [value $values nominal probe_shift]) / $shift}]

    set points {}
    set targets {}
    foreach side {a b} {
        foreach device $draws($side) value $vgs($side) {
            lappend points [list [expr {-[position_mean $device 1 $stack]}] [expr {-[position_mean $device 2 $stack]}]]
            lappend targets [expr {$value - $vgs_nominal}]
        }
    }
    set weights [lrange [fit_weights $points $targets] 0 1]

    set offsets [difference $vgs(a) $vgs(b)]
    set hand [device_sigma pfet]
    set rows {}
    lappend rows [dict create name pfet_side label "pfet_01v8_lvt one side, VGS" unit mV scale 1e3 \
        phrase "the VGS of one pfet side" \
        hand $hand sigma [sigma $vgs(a)] draws [sigma $shifts(a)] mean [mean $vgs(a)]]
    lappend rows [dict create name pfet_pair label "pfet_01v8_lvt pair, VGS(a) \u2212 VGS(b)" unit mV scale 1e3 \
        phrase "the pfet pair offset" \
        hand [expr {sqrt(2) * $hand}] sigma [sigma $offsets] \
        draws [sigma [difference $shifts(a) $shifts(b)]] mean [mean $offsets]]
    foreach row $rows {
        check_sigma [dict get $row label] [dict get $row hand] [dict get $row sigma]
    }
    check_sigma "pfet_01v8_lvt instance delvto" [instance_sigma pfet] [sigma $all]

    dict create rows $rows instance_count [llength $all] instance_hand [instance_sigma pfet] \
        instance_sigma [sigma $all] nominal $vgs_nominal gm_id $gm_id slope $slope weights $weights
}

proc mos_mismatch::nfet_figures {values} {
    variable samples
    variable shift
    set instances [instances nfet]
    set stack [spec nfet stack]
    set current [spec nfet current]

    foreach quantity {mirror fixed} {
        set nominal($quantity) [series $values nominal $quantity $samples]
        check_equal "$quantity current" $nominal($quantity)
        set currents($quantity) [series $values sample $quantity $samples]
        check_distinct "$quantity current" $currents($quantity)
    }
    set all {}
    foreach group {ref out fixed} {
        check_zero "group $group" [concat {*}[draws $values nominal $group $samples $instances]]
        set draws($group) [draws $values sample $group $samples $instances]
        set shifts($group) [lmap device $draws($group) {mean $device}]
        lappend all {*}[concat {*}$draws($group)]
    }
    check_distinct "the nfet_01v8 instances" $all

    # The held drain makes the nominal mirror exact.
    set ratio_nominal [expr {[lindex $nominal(mirror) 0] / $current}]
    if {abs($ratio_nominal - 1) > 1e-6} {
        error "nominal mirror ratio $ratio_nominal, 1 expected, so the bench or its reference current is off"
    }

    set gm_id [gm_over_id [value $values nominal probe_low] [value $values nominal probe_high]]
    set fixed_nominal [value $values nominal probe_shift]
    check_equal "fixed current and its probe" [list [lindex $nominal(fixed) 0] $fixed_nominal]
    set slope [expr {-log([value $values shifted probe_shift] / $fixed_nominal) / $shift / $gm_id}]

    set points {}
    set targets {}
    foreach device $draws(fixed) value $currents(fixed) {
        lappend points [list [position_mean $device 1 $stack] [position_mean $device 2 $stack]]
        lappend targets [expr {-log($value / $fixed_nominal) / $gm_id}]
    }
    set weights [lrange [fit_weights $points $targets] 0 1]

    set ratios [lmap value $currents(mirror) {expr {$value / $current}}]
    set hand [expr {[device_sigma nfet] * $gm_id}]
    set rows {}
    lappend rows [dict create name nfet_fixed label "nfet_01v8 one unit at fixed VGS, I" unit % scale 100 \
        phrase "the current of one nfet unit at fixed VGS" \
        hand $hand sigma [expr {[sigma $currents(fixed)] / [mean $currents(fixed)]}] \
        draws [expr {$gm_id * [sigma $shifts(fixed)]}] mean [mean $currents(fixed)]]
    lappend rows [dict create name nfet_mirror label "nfet_01v8 1:1 mirror, Iout/Iref" unit % scale 100 \
        phrase "the nfet mirror ratio" \
        hand [expr {sqrt(2) * $hand}] sigma [expr {[sigma $ratios] / [mean $ratios]}] \
        draws [expr {$gm_id * [sigma [difference $shifts(out) $shifts(ref)]]}] mean [mean $ratios]]
    foreach row $rows {
        check_sigma [dict get $row label] [dict get $row hand] [dict get $row sigma]
    }
    check_sigma "nfet_01v8 instance delvto" [instance_sigma nfet] [sigma $all]

    dict create rows $rows instance_count [llength $all] instance_hand [instance_sigma nfet] \
        instance_sigma [sigma $all] nominal [value $values nominal gate] gm_id $gm_id slope $slope \
        weights $weights
}

# the run

# The seed, the corner and the drawn shape, read back from the deck.
proc mos_mismatch::deck_settings {device path} {
    set text [read_text $path]
    if {![regexp -line {^\.lib\s+\S*sky130\.lib\.spice\s+(\S+)\s*$} $text -> corner]} {
        error "no sky130.lib.spice corner in $path"
    }
    if {$corner ne "tt_mm"} {
        error "$path loads section $corner, tt_mm expected"
    }
    if {![regexp -line {^\.options\s+seed=([0-9]+)\s*$} $text -> seed]} {
        error "no fixed seed (.options seed=N) in $path"
    }
    set model [spec $device model]
    set shape "$model w=[spec $device w] l=[spec $device l] nf=1"
    set drawn 0
    foreach line [split $text \n] {
        if {[string first $model $line] < 0 || [regexp {^\s*\*} $line] || [regexp {^(let|alter|print)\s} [string trim $line]]} {
            continue
        }
        if {![regexp "^X\\S+ \\S+ \\S+ \\S+ \\S+ [string map [list . {\.}] $shape]\$" $line]} {
            error "$path draws \"$line\", the study expects $shape"
        }
        incr drawn
    }
    if {$drawn != [instances $device]} {
        error "$path draws $drawn instances of $model in its unit, the study expects [instances $device]"
    }
    foreach line [spec $device bias_lines] {
        if {[string first $line $text] < 0} {
            error "$path has no line \"$line\", so its bias is not the one the study describes"
        }
    }
    dict create corner $corner seed $seed
}

proc mos_mismatch::run_ngspice {deck folder name} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    pdk_file libs.tech combined sky130.lib.spice

    file mkdir $folder
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b [file normalize $deck] >& $log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    read_text $log
}

proc mos_mismatch::ngspice_version {text} {
    if {![regexp -line {^\*\* ngspice-(\S+)} $text -> version]} {
        error "no ngspice version in the log"
    }
    return $version
}

# Runs one deck twice and returns the values of the first run.
proc mos_mismatch::run_device {device folder} {
    variable root
    set deck [file join $root benches coign [spec $device deck]]
    set settings [deck_settings $device $deck]
    set name [file rootname [spec $device deck]]
    set first [run_ngspice $deck $folder $name]
    set second [run_ngspice $deck $folder ${name}_repeat]
    set values [parse_output $first]
    check_repeat $name $values [parse_output $second]
    dict set settings version [ngspice_version $first]
    dict set settings values $values
    return $settings
}

# the document

proc mos_mismatch::cell {row key} {
    format %.3f [expr {[dict get $row scale] * [dict get $row $key]}]
}

proc mos_mismatch::describe_shape {device} {
    format "%d fingers of W %s \u00b5m, each %d gates of L %s \u00b5m in series" \
        [spec $device fingers] [spec $device w] [spec $device stack] [spec $device l]
}

proc mos_mismatch::group_digits {number} {
    regsub {^(\d+)(\d{3})$} $number {\1,\2}
}

# How much unequal gate weights raise a device's sigma over equal ones.
proc mos_mismatch::weight_penalty {weights} {
    set squares 0.0
    foreach weight $weights {
        set squares [expr {$squares + $weight ** 2}]
    }
    expr {sqrt([llength $weights] * $squares) / [tcl::mathop::+ {*}$weights] - 1}
}

# Kept in ASCII with escapes, because tclsh reads a script in the system
# encoding, which is iso8859-1 when no locale is set.
proc mos_mismatch::write_document {path results settings} {
    variable samples
    variable sigma_factor
    variable probe_step
    set um \u00b5m
    set um2 \u00b5m\u00b2
    set ua \u00b5A
    set sigma \u03c3
    set dot \u00b7
    set sqrt \u221a
    set minus \u2212

    set pfet [dict get $results pfet]
    set nfet [dict get $results nfet]
    set rows [concat [dict get $pfet rows] [dict get $nfet rows]]
    set p_ua [format %.2f [expr {1e6 * [spec pfet current]}]]
    set n_ua [format %.1f [expr {1e6 * [spec nfet current]}]]
    set p_area [group_digits [format %.0f [area pfet]]]
    set n_area [group_digits [format %.0f [area nfet]]]

    # results table
    set shapes [dict create pfet_side [describe_shape pfet] pfet_pair "two such sides" \
        nfet_fixed [describe_shape nfet] nfet_mirror "two such units"]
    set areas [dict create pfet_side $p_area pfet_pair "$p_area a side" nfet_fixed $n_area nfet_mirror "$n_area a unit"]
    set biases [dict create \
        pfet_side "$p_ua $ua, diode-connected, bulk on source" \
        pfet_pair "$p_ua $ua a side" \
        nfet_fixed "VGS of a $n_ua $ua reference, drain at VGS" \
        nfet_mirror "$n_ua $ua into the reference, output drain at VGS"]
    set table {}
    foreach row $rows {
        set name [dict get $row name]
        switch $name {
            pfet_side {set mean [format "%.2f mV" [expr {1e3 * [dict get $row mean]}]]}
            pfet_pair {set mean [format "%+.3f mV" [expr {1e3 * [dict get $row mean]}]]}
            nfet_fixed {set mean [format "%.2f nA" [expr {1e9 * [dict get $row mean]}]]}
            nfet_mirror {set mean [format "%.4f" [dict get $row mean]]}
        }
        set unit [dict get $row unit]
        lappend table [format "| %s | %s | %s | %s | %s %s | %s %s | %s %s | %s |" \
            [dict get $row label] [dict get $shapes $name] [dict get $areas $name] [dict get $biases $name] \
            [cell $row hand] $unit [cell $row sigma] $unit [cell $row draws] $unit $mean]
    }

    # hand figures
    set p_coefficient [format %.4g [expr {1e3 * [spec pfet coefficient]}]]
    set n_coefficient [format %.4g [expr {1e3 * [spec nfet coefficient]}]]
    set p_wl [format %g [expr {[spec pfet w] * [spec pfet l]}]]
    set p_instance [format %.3f [expr {1e3 * [instance_sigma pfet]}]]
    set p_device [format %.3f [expr {1e3 * [device_sigma pfet]}]]
    set p_pair [format %.3f [expr {1e3 * sqrt(2) * [device_sigma pfet]}]]
    set n_factor [format %.3f [geometry_factor nfet [spec nfet w] [spec nfet l]]]
    set n_instance [format %.3f [expr {1e3 * [instance_sigma nfet]}]]
    set n_device [format %.3f [expr {1e3 * [device_sigma nfet]}]]
    set n_gm_id [format %.1f [dict get $nfet gm_id]]
    set p_gm_id [format %.1f [dict get $pfet gm_id]]
    set n_current [format %.2f [expr {100 * [device_sigma nfet] * [dict get $nfet gm_id]}]]
    set n_mirror [format %.2f [expr {100 * sqrt(2) * [device_sigma nfet] * [dict get $nfet gm_id]}]]
    set step [format %.0f [expr {100 * ($probe_step - 1)}]]
    set p_nominal [format %.2f [expr {1e3 * [dict get $pfet nominal]}]]
    set n_nominal [format %.2f [expr {1e3 * [dict get $nfet nominal]}]]

    # model details
    set p_slope [dict get $pfet slope]
    set n_slope [dict get $nfet slope]
    lassign [dict get $pfet weights] p_drain p_source
    lassign [dict get $nfet weights] n_drain n_source
    set penalty [expr {100 * max([weight_penalty [dict get $pfet weights]], [weight_penalty [dict get $nfet weights]])}]

    set worst [worst_row $rows]
    set worst_ratio [expr {[dict get $worst sigma] / [dict get $worst hand]}]
    set worst_draws [expr {[dict get $worst draws] / [dict get $worst hand]}]

    set seeds [lsort -unique [list [dict get $settings pfet seed] [dict get $settings nfet seed]]]
    set versions [lsort -unique [list [dict get $settings pfet version] [dict get $settings nfet version]]]

    set lines {}
    lappend lines "Generated by benches/coign/mos_mismatch_study.tcl from two ngspice-[join $versions /] runs each of benches/coign/mos_mismatch_pfet.sp and benches/coign/mos_mismatch_nfet.sp (section tt_mm, 27 \u00b0C, seed [join $seeds /], $samples samples, run folder build/mos_mismatch)."
    lappend lines ""
    lappend lines "# MOS mismatch for the bg_ua sizing"
    lappend lines ""
    lappend lines "The error amplifier of bg_ua has a pfet_01v8_lvt input pair of 4,000 $um2 a side at about 0.15 $ua a side, and its bias tree is built from nfet_01v8 mirror units of about 500 $um2 at 0.1 $ua. We simulate both as they will be drawn, with every finger and every stacked gate a kit instance of its own (nf=1, no m), because the model bins stop at L = 20.2 $um. Each deck holds $samples copies of its benches, draws them all in one mismatch pass of the combined models at tt_mm and then switches mismatch off and runs again for the nominal values."
    lappend lines ""
    lappend lines "| Device | Drawn as | Instances | Area ($um2) | Bias |"
    lappend lines "| --- | --- | --- | --- | --- |"
    lappend lines "| pfet_01v8_lvt, one side of the pair | [describe_shape pfet] | [instances pfet] | $p_area | $p_ua $ua, source and bulk at 1.8 V |"
    lappend lines "| nfet_01v8, one bias unit | [describe_shape nfet] | [instances nfet] | $n_area | $n_ua $ua, source and bulk at ground |"
    lappend lines ""
    lappend lines "Each pair side is diode-connected with its own $p_ua $ua sink, and its bulk is tied to its source, so VGS carries no body effect. The offset of a pair is VGS(a) $minus VGS(b) of two such sides. Each mirror has its own reference unit fed with $n_ua $ua, and a VCVS holds the output drain at the reference's gate voltage, so the nominal ratio is exactly 1. For the current of one unit at fixed VGS, $samples units share one gate and drain voltage taken from a reference unit of their own. That reference's draw moves all $samples units together, so it shifts their mean current but not the sigma."
    lappend lines ""
    lappend lines "## Hand calculation"
    lappend lines ""
    lappend lines "In the kit the only mismatch of these devices is a threshold shift (the oxide term is commented out). Every instance draws its own delvto with"
    lappend lines ""
    lappend lines "${sigma}(delvto) = A${dot}G / ${sqrt}(w${dot}l), with w and l of the instance in $um,"
    lappend lines ""
    lappend lines "where A is the device's sw_mm_vth0 in models_global.spice, $p_coefficient mV${dot}$um for pfet_01v8_lvt and $n_coefficient mV${dot}$um for nfet_01v8. G is 1 for pfet_01v8_lvt. For nfet_01v8 the kit scales the whole Vth term by (0.008${dot}8/l + 0.992)(0.035${dot}7/w + 0.965)(0.001${dot}56/(w${dot}l) + 0.999), which is $n_factor at W [spec nfet w] by L [spec nfet l] $um."
    lappend lines ""
    lappend lines "In weak inversion a device of k equal instances shifts by the mean of its k draws, so its sigma is ${sigma}(delvto)/${sqrt}k = A${dot}G/${sqrt}(area), the Pelgrom figure of the whole device. Splitting a device into fingers and stacked gates therefore costs nothing in matching. For the pfet side this gives $p_coefficient/${sqrt}$p_wl = $p_instance mV an instance, $p_instance/${sqrt}[instances pfet] = $p_device mV a side and ${sqrt}2 times that, $p_pair mV, for the pair. For the nfet unit it gives $n_instance mV an instance and $n_device mV a unit."
    lappend lines ""
    lappend lines "A threshold shift moves the current at fixed VGS by gm/Id times the shift, and a 1:1 mirror carries two such shifts, so its ratio spreads ${sqrt}2 times as much. The nominal pass gives gm/Id from two diode-connected probes at $step % either side of the bias. At $n_gm_id per volt, one nfet unit spreads by $n_current % at fixed VGS and the mirror ratio by $n_mirror %."
    lappend lines ""
    lappend lines "## Results"
    lappend lines ""
    lappend lines "| Figure | Drawn as | Area ($um2) | Bias | Hand $sigma | $samples-sample $sigma | $sigma of the drawn delvto | Mean |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- |"
    lappend lines {*}$table
    lappend lines ""
    lappend lines "The column \"$sigma of the drawn delvto\" takes the device means of the delvto values that the $samples samples actually drew and scales them as the hand calculation does (by 1 for VGS, by gm/Id for current). It separates the luck of the draw from the model. The nominal VGS is $p_nominal mV for the pfet side and $n_nominal mV for the nfet unit."
    lappend lines ""
    lappend lines "| Instances | Count | Hand $sigma (mV) | Sample $sigma (mV) |"
    lappend lines "| --- | --- | --- | --- |"
    lappend lines [format "| pfet_01v8_lvt, W %s by L %s %s | %d | %s | %.3f |" [spec pfet w] [spec pfet l] $um \
        [dict get $pfet instance_count] $p_instance [expr {1e3 * [dict get $pfet instance_sigma]}]]
    lappend lines [format "| nfet_01v8, W %s by L %s %s | %d | %s | %.3f |" [spec nfet w] [spec nfet l] $um \
        [dict get $nfet instance_count] $n_instance [expr {1e3 * [dict get $nfet instance_sigma]}]]
    lappend lines ""
    lappend lines "Every instance drew a value of its own, and a second run with the same seed printed every value again digit for digit. The seed must be set with .options seed=N, because the kit's AGAUSS() is drawn while the deck is parsed, before the control block runs. The script fails, and writes nothing, unless each figure has exactly $samples finite values, the draws are all different, the nominal values agree and every sample sigma is within a factor of $sigma_factor of its hand value."
    lappend lines ""
    lappend lines "## What the run shows"
    lappend lines ""
    set text "For sizing we take the hand figures at 27 \u00b0C: $p_device mV of VGS for one pfet side, $p_pair mV of pair offset, and for the nfet unit $n_current % of current at fixed VGS and $n_mirror % of mirror ratio. The row furthest from its hand value is [dict get $worst phrase], at [format %.2f $worst_ratio] times the hand sigma."
    if {abs(log($worst_draws)) >= 0.5 * abs(log($worst_ratio))} {
        append text " Its own draws already stand at [format %.2f $worst_draws] times, so most of the gap is the scatter of $samples samples (about 11 % at one sigma), not the model."
    } else {
        append text " Its own draws stand at [format %.2f $worst_draws] times, so most of that gap comes from the model rather than the draw."
    }
    lappend lines $text
    lappend lines ""
    set text "A delvto of 1 mV on every instance moves the VGS of a pfet side by [format %.3f $p_slope] mV at this bias. On an nfet unit at fixed VGS it moves the current as much as a VGS step of [format %.3f $n_slope] mV would."
    if {$p_slope < 0.97} {
        append text " The pfet figures therefore sit about [format %.0f [expr {100 * (1 - $p_slope)}]] % below their hand values. The mobility of pfet_01v8_lvt depends on Vth through the effective field, and its ua is negative, so part of each threshold shift comes back as mobility."
    }
    lappend lines $text
    lappend lines ""
    set text "The pfet side runs at a gm/Id of $p_gm_id per volt and the nfet unit at $n_gm_id per volt. Weak inversion would give 1/(n${dot}UT), about 29 per volt for n = 1.3."
    if {max([dict get $pfet gm_id], [dict get $nfet gm_id]) < 25} {
        append text " Neither device is deep in weak inversion, and there the stacked gates need not weigh equally."
    }
    append text " A fit of each device's shift to the mean draw of its drain-end and source-end gates gives [format %.2f $p_drain] and [format %.2f $p_source] for the pfet side and [format %.2f $n_drain] and [format %.2f $n_source] for the nfet unit, where the hand calculation has 0.5 each."
    if {$p_drain > $p_source && $n_drain > $n_source} {
        append text " The drain-end gate counts for more in both."
    }
    append text " Unequal weights raise the sigma by [format %.1f $penalty] % at most against equal ones, so stacking stays nearly free."
    lappend lines $text
    lappend lines ""

    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc mos_mismatch::main {} {
    variable folder
    variable document
    variable samples

    check_kit
    set settings [dict create]
    set results [dict create]
    foreach device {pfet nfet} {
        set run [run_device $device $folder]
        dict set results $device [${device}_figures [dict get $run values]]
        dict unset run values
        dict set settings $device $run
    }

    write_document $document $results $settings
    foreach device {pfet nfet} {
        foreach row [dict get $results $device rows] {
            set scale [dict get $row scale]
            puts [format "%-45s hand %.3f, %d samples %.3f, drawn delvto %.3f %s" [dict get $row phrase] \
                [expr {$scale * [dict get $row hand]}] $samples [expr {$scale * [dict get $row sigma]}] \
                [expr {$scale * [dict get $row draws]}] [dict get $row unit]]
        }
    }
    puts "wrote [file join doc mos_mismatch.md]"
}

if {[info script] eq $::argv0} {
    if {[catch {mos_mismatch::main} message]} {
        puts stderr "mos_mismatch: $message"
        exit 1
    }
}

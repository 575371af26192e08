#!/usr/bin/env tclsh
# bg_ua startup bench on mismatch samples at one corner and temperature
#
#   tclsh benches/bg_ua/startup_mc.tcl ?-samples N? ?-corner C? ?-temp T? ?-j CORES? ?-out DIR?

source [file join [file dirname [file normalize [info script]]] startup_offset.tcl]

# The bench prints its 300 us window for a ramp that never settles, and
# counts a run still outside the band 20 us before the window's end as one
# that didn't, so a settling time over 290 us means no start.
set unsettled_us 290

# Counts and ranges of the samples' figures, as lines of a table
proc summary {results} {
    global unsettled_us settle_limit_us
    set columns {
        first {settle_us 0} second {settle_us 1} release_first {release_error_pct 0}
        release_second {release_error_pct 1} slow {slow_settle_us 0} vref {live_vref_v 0} offset {va_vb_mv 0}
    }
    foreach name [dict keys $columns] {
        set values($name) {}
    }
    dict for {sample figures} $results {
        dict for {name place} $columns {
            lassign $place figure index
            lappend values($name) [lindex [dict get $figures $figure] $index]
        }
    }
    set count [dict size $results]
    if {$count == 0} {
        error "startup: no sample to sum up"
    }

    set lines {}
    foreach {name label} {first "first ramp" second "second ramp" slow "1 ms ramp"} {
        set started [llength [lmap value $values($name) {if {$value > $unsettled_us} continue; set value}]]
        set within [llength [lmap value $values($name) {if {$value > $settle_limit_us} continue; set value}]]
        lappend lines [format "| %s | %d of %d | %d of %d | %.1f to %.1f |" $label $started $count $within $count \
            [tcl::mathfunc::min {*}$values($name)] [tcl::mathfunc::max {*}$values($name)]]
    }
    lappend lines "" "| Figure | Least | Greatest |" "| --- | --- | --- |"
    foreach {name label format} {
        release_first "release error, first ramp (%)" %+.2f
        release_second "release error, second ramp (%)" %+.2f
        vref "live VREF (V)" %.4f
        offset "VA - VB at the live op (mV)" %+.3f
    } {
        lappend lines [format "| %s | $format | $format |" $label \
            [tcl::mathfunc::min {*}$values($name)] [tcl::mathfunc::max {*}$values($name)]]
    }
    return [linsert $lines 0 "| Ramp | VREF within 1 % inside 300 us | within $settle_limit_us us | settling (us) |" "| --- | --- | --- | --- |"]
}

# Runs samples 1 to N, each with the seed of its number, and prints each
# sample and the summary. Returns how many fast ramps missed the limit.
proc main {samples corner temperature cores out} {
    global root supply settle_limit_us
    if {![string is integer -strict $samples] || $samples < 1} {
        error "startup: -samples takes a count of 1 or more, not $samples"
    }
    set netlist [read_file [file join $root build bg_ua bg_ua.spice]]
    set body [bench_copy [read_file [file join $root benches bg_ua startup.sp]] $temperature]
    file mkdir $out
    set out [file normalize $out]

    set folders {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [file join $out ${corner}_${temperature}_sample_$sample]
        file delete -force $folder
        write_run $folder "startup at $corner, $temperature C, sample $sample" \
            [kit_header $corner $temperature $supply $sample] $netlist $body
        lappend folders $folder
    }

    set results [collect $folders [run_all $folders $cores]]
    puts [table_head "Sample"]
    set by_sample {}
    set index 0
    foreach folder $folders {
        incr index
        puts [table_line $index [dict get $results $folder]]
        dict set by_sample $index [dict get $results $folder]
    }
    puts ""
    puts [join [summary $by_sample] \n]
    puts "runs in $out"
    return [misses $by_sample]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set settings [options $argv [list -samples 40 -corner tt -temp -40 -j 1 -out [file join $root build startup_mc]]]
        main {*}[lmap option {-samples -corner -temp -j -out} {dict get $settings $option}]
    } misses]} {
        puts stderr $misses
        exit 2
    }
    if {$misses > 0} {
        puts "$misses settling times over $settle_limit_us us"
        exit 1
    }
}

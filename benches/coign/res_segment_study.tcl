#!/usr/bin/env tclsh
# res_xhigh_po unit segment: hand and simulated resistance, 40-sample mismatch

namespace eval res_segment {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable deck [file join $root benches coign res_segment.sp]
    variable folder [file join $root build res_segment]
    variable document [file join $root doc res_segment.md]

    variable sizes {{0.35 10} {0.69 10} {1.41 10} {1.41 96}}
    variable samples 40

    # scalable sky130_fd_pr__res_xhigh_po at tt, lengths in um
    variable sheet 2000.0
    variable length_offset 0.0592
    variable width_offset 0.056
    variable crowding 0.0672
    variable crowding_width 0.69
    variable head_numerator 188.2
    variable head_width 1.41
    variable body_coefficient 0.0464
    variable head_coefficient 0.063

    # Lines the hand calculation reads, by file under libs.tech/combined.
    # Runs of blanks are squeezed before the comparison.
    variable model_lines {
        continuous/models_resistors.spice {
            {.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1}
            {.param leff = {l-0.0592}}
            {+ weff = {w-0.056+2*sw_polycd}}
            {+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}}
            {+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}}
            {+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}}
            {+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}}
            {rend1 r0 t1 reshead r = {rhead}}
            {rend2 t2 r1 reshead r = {rhead}}
            {rbody t1 t2 resbody r}
            {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*}
            {(sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5))}
            {.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25}
            {.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25}
        }
        continuous/models_global.spice {
            {sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02}
            {sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02}
        }
        continuous/parameters_res_nom.spice {
            {.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}}
            {.param sw_poly_head_res = {1.0+corner_factor*0.0}}
        }
        continuous/parameters_fet_tt.spice {
            {.param sw_polycd = {0.0+corner_factor*0.0}}
        }
        rescap/sky130_fd_pr__model__res.model.spice {
            {.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1}
            {x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult}
            {.subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub mult=1 l=1}
            {x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult}
            {.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub mult=1 l=1}
            {x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=1.41 mult=mult}
        }
    }

    # lines of section tt in sky130.lib.spice
    variable section_lines {
        {.param MC_MM_SWITCH=0}
        {.param MC_PR_SWITCH=0}
        {.param mismatch_factor=1}
        {.include continuous/parameters_fet_tt.spice}
        {.include continuous/parameters_res_nom.spice}
        {.include continuous/models_global.spice}
        {.include continuous/models_resistors.spice}
        {.include rescap/res_typical__cap_typical.spice}
    }

    variable nominal_tolerance 0.02

    # A 40-sample sigma scatters by about 11 %, so the limits at 1/1.5 and
    # 1.5 lie 3 and 4.4 of its own sigmas out. Only a real fault lands outside.
    variable sigma_factor 1.5
}

# hand calculation

# body and one head in ohm at the models' tnom, sw_polycd 0, head factor 1
proc res_segment::hand_parts {w l} {
    variable sheet
    variable length_offset
    variable width_offset
    variable crowding
    variable crowding_width
    variable head_numerator
    variable head_width
    set length [expr {$l - $length_offset}]
    set width [expr {$w - $width_offset - $crowding * max($crowding_width - $w, 0)}]
    list [expr {$sheet * $length / $width}] [expr {$head_numerator / ($width + $head_width)}]
}

proc res_segment::hand_resistance {w l} {
    lassign [hand_parts $w $l] body head
    expr {$body + 2 * $head}
}

# The two heads enter in quadrature because ngspice draws AGAUSS() again
# at every use of rhead, although the model text names one rhead for both.
proc res_segment::hand_sigma {w l} {
    variable body_coefficient
    variable head_coefficient
    lassign [hand_parts $w $l] body head
    set body_sigma [expr {$body * $body_coefficient / sqrt($w * $l)}]
    set head_sigma [expr {$head * $head_coefficient / sqrt($w)}]
    expr {sqrt($body_sigma ** 2 + 2 * $head_sigma ** 2) / ($body + 2 * $head)}
}

# kit files

proc res_segment::squeeze {text} {
    regsub -all {[ \t]+} $text " "
}

proc res_segment::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc res_segment::check_model_text {name text} {
    variable model_lines
    if {![dict exists $model_lines $name]} {
        error "no model lines are kept for $name"
    }
    set text [squeeze $text]
    foreach line [dict get $model_lines $name] {
        if {[string first [squeeze $line] $text] < 0} {
            error "the kit's $name no longer holds \"$line\", so the hand calculation needs a new look"
        }
    }
}

# The lines of one .lib section, comments and blank lines dropped.
proc res_segment::lib_section {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [squeeze $line]]
        if {[regexp "^\\.lib $name\$" $line]} {
            set inside 1
            continue
        }
        if {[regexp "^\\.endl $name\$" $line]} {
            return $lines
        }
        if {$inside && $line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    error "no section $name in the library"
}

# The deck runs section tt and then sets MC_MM_SWITCH=1, which stands for
# tt_mm only while tt_mm differs from tt in that one line.
proc res_segment::check_sections {text} {
    variable section_lines
    set typical [lib_section $text tt]
    foreach line $section_lines {
        if {[lsearch -exact $typical $line] < 0} {
            error "section tt of the library no longer holds \"$line\""
        }
    }
    set expected [lmap line $typical {
        expr {$line eq ".param MC_MM_SWITCH=0" ? ".param MC_MM_SWITCH=1" : $line}
    }]
    if {[lib_section $text tt_mm] ne $expected} {
        error "section tt_mm of the library differs from tt in more than MC_MM_SWITCH=1"
    }
}

proc res_segment::check_model {folder} {
    variable model_lines
    foreach name [dict keys $model_lines] {
        check_model_text $name [read_text [file join $folder $name]]
    }
    check_sections [read_text [file join $folder sky130.lib.spice]]
}

# names and parsing

proc res_segment::tag {w l} {
    string map {. p} "w${w}_l$l"
}

proc res_segment::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Lines that start with sample_ or nominal_ must parse whole. Returns a
# dict: pass, then size tag, then sample number, then resistance in ohm.
proc res_segment::parse_output {text} {
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported \"$line\""
        }
        if {![regexp {^(sample|nominal)_} $line]} {
            continue
        }
        if {![regexp {^(sample|nominal)_(w[0-9]+p[0-9]+_l[0-9p]+)_([0-9]+) =\s*(.*)$} $line -> pass tag index value]} {
            error "unparsed line \"$line\""
        }
        if {$value eq ""} {
            error "no value in \"$line\""
        }
        if {![number $value]} {
            error "not a finite number in \"$line\""
        }
        if {$value <= 0} {
            error "resistance not positive in \"$line\""
        }
        set index [scan $index %d]
        if {[dict exists $values $pass $tag $index]} {
            error "$pass $index of $tag printed twice"
        }
        dict set values $pass $tag $index $value
    }
    return $values
}

# the values 1 to count of one pass and size, in sample order
proc res_segment::series {values pass tag count} {
    if {![dict exists $values $pass $tag]} {
        error "no $pass values for $tag"
    }
    set found [dict get $values $pass $tag]
    if {[dict size $found] != $count} {
        error "[dict size $found] $pass values for $tag, $count needed"
    }
    set series {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $found $index]} {
            error "$pass $index of $tag is missing"
        }
        lappend series [dict get $found $index]
    }
    return $series
}

# statistics

proc res_segment::mean {values} {
    if {[llength $values] < 1} {
        error "mean of no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# sample standard deviation, n - 1 in the denominator
proc res_segment::sigma {values} {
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

proc res_segment::range {values} {
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [lindex $sorted end]
}

# checks on one size

# With mismatch off every instance must give the same value.
proc res_segment::check_nominal_spread {tag values} {
    lassign [range $values] low high
    if {$high - $low > 1e-9 * $high} {
        error "nominal values of $tag differ ($low to $high ohm), so mismatch was not off"
    }
}

# Every instance must draw its own value, so no two samples may be equal.
proc res_segment::check_draws {tag values} {
    set distinct [llength [lsort -unique -real $values]]
    if {$distinct != [llength $values]} {
        error "only $distinct distinct values among [llength $values] samples of $tag, so the draws are not independent"
    }
}

proc res_segment::check_nominal {w l simulated} {
    variable nominal_tolerance
    set hand [hand_resistance $w $l]
    set deviation [expr {$simulated / $hand - 1}]
    if {abs($deviation) > $nominal_tolerance} {
        error [format "w %s l %s: simulated %.1f ohm against %.1f ohm by hand (%+.2f %%)" \
            $w $l $simulated $hand [expr {100 * $deviation}]]
    }
    return $deviation
}

proc res_segment::check_sigma {w l relative} {
    variable sigma_factor
    set hand [hand_sigma $w $l]
    set ratio [expr {$relative / $hand}]
    if {$ratio > $sigma_factor || $ratio < 1.0 / $sigma_factor} {
        error [format "w %s l %s: sample sigma %.3f %% against %.3f %% from the model (ratio %.2f)" \
            $w $l [expr {100 * $relative}] [expr {100 * $hand}] $ratio]
    }
    return $ratio
}

# One row of figures from the parsed output. Raises an error on any fault.
proc res_segment::figures {values w l count} {
    set tag [tag $w $l]
    set nominals [series $values nominal $tag $count]
    set draws [series $values sample $tag $count]

    check_nominal_spread $tag $nominals
    check_draws $tag $draws

    set nominal [lindex $nominals 0]
    set average [mean $draws]
    set relative [expr {[sigma $draws] / $average}]
    check_nominal $w $l $nominal
    check_sigma $w $l $relative

    dict create w $w l $l hand [hand_resistance $w $l] nominal $nominal \
        mean $average sigma $relative hand_sigma [hand_sigma $w $l] \
        coefficient [expr {100 * $relative * sqrt($w * $l)}]
}

# the run

proc res_segment::deck_settings {path} {
    set text [read_text $path]
    if {![regexp -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $text -> library corner]} {
        error "no .lib line in $path"
    }
    if {![string match */libs.tech/combined/sky130.lib.spice $library]} {
        error "$path loads $library, not the combined model set (libs.tech/combined/sky130.lib.spice) that signoff uses"
    }
    if {$corner ne "tt"} {
        error "$path loads section $corner, and the nominal pass needs tt"
    }
    if {![regexp -line {^\.options\s+seed=([0-9]+)\s*$} $text -> seed]} {
        error "no fixed seed (.options seed=N) in $path"
    }
    if {![regexp -line {^alterparam\s+MC_MM_SWITCH=1\s*$} $text]} {
        error "no mismatch pass (alterparam MC_MM_SWITCH=1) in $path"
    }
    dict create corner $corner seed $seed
}

proc res_segment::pdk_file {args} {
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

proc res_segment::run_ngspice {deck folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    pdk_file libs.tech combined sky130.lib.spice

    file mkdir $folder
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file normalize $deck] >& $log} message]
    cd $here
    if {$status} {
        error "ngspice failed: $message (see $log)"
    }
    read_text $log
}

proc res_segment::ngspice_version {text} {
    if {![regexp -line {^\*\* ngspice-(\S+)} $text -> version]} {
        error "no ngspice version in the log"
    }
    return $version
}

# the document

# Kept in ASCII with escapes, because tclsh reads a script in the system
# encoding, which is iso8859-1 when no locale is set.
proc res_segment::write_document {path rows settings} {
    variable samples
    variable body_coefficient
    variable head_coefficient
    variable nominal_tolerance
    variable sigma_factor
    set um \u00b5m
    set ohm \u03a9
    set kohm k\u03a9
    set dot \u00b7
    set sqrt \u221a
    set minus \u2212
    set degree \u00b0C
    set percent_um "%\u00b7\u00b5m"

    set kit [format %.2f [expr {100 * $body_coefficient}]]
    set coefficients {}
    set deviations {}
    set heads {}
    set table {}
    foreach row $rows {
        dict with row {
            lappend table [format "| %s | %s | %.3f | %.3f | %.3f | %.3f | %.3f | %.2f | %s |" \
                $w $l [expr {$hand / 1e3}] [expr {$nominal / 1e3}] [expr {$mean / 1e3}] \
                [expr {100 * $hand_sigma}] [expr {100 * $sigma}] $coefficient $kit]
            lappend coefficients $coefficient
            lappend deviations [expr {abs($nominal / $hand - 1)}]
            set head [lindex [hand_parts $w $l] 1]
            lappend heads [expr {100 * sqrt(2) * $head * $head_coefficient / sqrt($w) / $hand}]
        }
    }
    lassign [range $coefficients] low high
    set low [format %.2f $low]
    set high [format %.2f $high]
    set worst [format %.4f [expr {100 * [lindex [range $deviations] 1]}]]
    set largest_head [format %.3f [lindex [range $heads] 1]]
    lassign [hand_parts 0.35 10] example_body example_head
    set example_body [format %.1f $example_body]
    set example_head [format %.1f $example_head]
    set example_r [format %.2f [expr {[hand_resistance 0.35 10] / 1e3}]]
    set example_sigma [format %.2f [expr {100 * [hand_sigma 0.35 10]}]]
    set tolerance [format %.0f [expr {100 * $nominal_tolerance}]]

    set lines {}
    lappend lines "Generated by benches/coign/res_segment_study.tcl from one ngspice-[dict get $settings version] run of benches/coign/res_segment.sp (libs.tech/combined, section [dict get $settings corner], then MC_MM_SWITCH = 1, seed [dict get $settings seed], $samples samples of each size)."
    lappend lines ""
    lappend lines "# res_xhigh_po unit segment"
    lappend lines ""
    lappend lines "The resistors of bg_ua are built from unit segments of res_xhigh_po, the 2 $kohm/sq poly resistor. We simulate the kit's width subcircuits sky130_fd_pr__res_xhigh_po_0p35, _0p69 and _1p41 at l = 10 $um, and the planned bg_ua unit of 1.41 by 96 $um. The models are the combined set that signoff loads (libs.tech/combined/sky130.lib.spice), in which every width subcircuit calls the scalable sky130_fd_pr__res_xhigh_po. Every segment carries 0.15 \u00b5A, the PTAT current of bg_ua, at 27 $degree with its r1 end and its substrate terminal on ground."
    lappend lines ""
    lappend lines "The deck first runs section tt for the nominal values. It then sets MC_MM_SWITCH = 1, the only line in which section tt_mm differs from tt, and draws $samples mismatch samples of each size as $samples separate instances."
    lappend lines ""
    lappend lines "## Hand calculation"
    lappend lines ""
    lappend lines "A segment is a body between two heads. At tt, sw_polycd is 0 and sw_poly_head_res is 1, and with w and l in $um the model gives:"
    lappend lines ""
    lappend lines "- leff = l $minus 0.0592 and w' = w $minus 0.056 $minus 0.0672${dot}max(0.69 $minus w, 0), where the last term is a current-crowding correction for narrow segments"
    lappend lines "- rbody0 = 2000${dot}leff/w' $ohm"
    lappend lines "- rhead0 = 188.2/(w' + 1.41) $ohm at each end"
    lappend lines "- R = rbody0 + 2${dot}rhead0"
    lappend lines ""
    lappend lines "For example, w = 0.35 $um and l = 10 $um give rbody0 = $example_body $ohm and rhead0 = $example_head $ohm, so R = $example_r $kohm."
    lappend lines ""
    lappend lines "The model's voltage coefficient is left out. A segment sees at most 21 mV, and the term then changes R by less than 1e${minus}7. The substrate term is exactly 1 because the substrate and r1 are both on ground."
    lappend lines ""
    lappend lines "The hand values hold at the models' tnom of 25 $degree. At 27 $degree the heads follow their tc1 and tc2 and lose 0.09 %, which is 0.2 $ohm at 0.35 by 10 $um. The body model carries tc1 = ${minus}2.47e${minus}3/K, but ngspice applies no temperature coefficient to a resistor whose value is an expression, so the simulated body is flat over temperature (tests/res_segment_study.tcl probes one segment at 27 and 80 $degree). Note that this holds for the res_xhigh_po resistors of bg_ua in every simulation with these models."
    lappend lines ""
    lappend lines "With MC_MM_SWITCH = 1 the body is scaled by 1 + [format %.4g $body_coefficient]${dot}z/${sqrt}(w${dot}l) and each head by 1 + [format %.3g $head_coefficient]${dot}z/${sqrt}w, with z a unit normal draw. The coefficients are sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e${minus}02 and sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e${minus}02 in continuous/models_global.spice, so the kit's body coefficient is $kit $percent_um. The model text names one rhead for both ends, but ngspice draws AGAUSS() again at each use, so the two heads vary independently. The relative sigma of R is then"
    lappend lines ""
    lappend lines "\u03c3 = ${sqrt}((rbody0${dot}[format %.4g $body_coefficient]/${sqrt}(w${dot}l))\u00b2 + 2${dot}(rhead0${dot}[format %.3g $head_coefficient]/${sqrt}w)\u00b2)/R"
    lappend lines ""
    lappend lines "which gives $example_sigma % at 0.35 by 10 $um. The heads add at most $largest_head % in quadrature at these sizes, so the body term sets the sigma."
    lappend lines ""
    lappend lines "## Results"
    lappend lines ""
    lappend lines "| w ($um) | l ($um) | R by hand ($kohm) | R simulated ($kohm) | Sample mean ($kohm) | Sigma by hand (%) | Sigma, $samples samples (%) | Sigma${dot}${sqrt}(w${dot}l) ($percent_um) | Kit body coefficient ($percent_um) |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    lappend lines {*}$table
    lappend lines ""
    lappend lines "The script fails, and writes nothing, unless every simulated nominal R is within $tolerance % of the hand value, every sample sigma is within a factor of $sigma_factor of the hand sigma, the $samples samples of a size are all different and the $samples nominal values of a size are all equal. It also fails when a model line that the hand calculation reads has changed in the kit, or when section tt_mm differs from tt in more than MC_MM_SWITCH."
    lappend lines ""
    lappend lines "## What the run shows"
    lappend lines ""
    lappend lines "The simulated nominal R is within $worst % of the hand value at every size, so the expressions above can be used for sizing."
    lappend lines "The $samples-sample sigma${dot}${sqrt}(w${dot}l) lies between $low and $high $percent_um, against the kit's $kit $percent_um. A $samples-sample sigma scatters by about 11 %, so the rows differ more than the model does, and the hand sigma is the better figure to size with."
    lappend lines ""
    lappend lines "The older model set in libs.tech/ngspice (sky130_fd_pr__res_xhigh_po__base) gives different values, 57.73 $kohm and a body coefficient of 3.47 $percent_um at 0.35 by 10 $um, and signoff does not use it."
    lappend lines ""

    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc res_segment::main {} {
    variable deck
    variable folder
    variable document
    variable sizes
    variable samples

    set settings [deck_settings $deck]
    check_model [pdk_file libs.tech combined]
    set text [run_ngspice $deck $folder]
    dict set settings version [ngspice_version $text]
    set values [parse_output $text]

    set rows {}
    foreach size $sizes {
        lassign $size w l
        lappend rows [figures $values $w $l $samples]
    }

    write_document $document $rows $settings
    foreach row $rows {
        dict with row {
            puts [format "w %s l %s: hand %.1f ohm, simulated %.1f ohm, sigma %.3f %% (hand %.3f %%), sigma*sqrt(wl) %.2f %% um" \
                $w $l $hand $nominal [expr {100 * $sigma}] [expr {100 * $hand_sigma}] $coefficient]
        }
    }
    puts "wrote [file join doc res_segment.md]"
}

if {[info script] eq $::argv0} {
    if {[catch {res_segment::main} message]} {
        puts stderr "res_segment: $message"
        exit 1
    }
}

# guardring: bad input, written netlists and extracted devices inside the ring

# bad input

test refuse_ring_unknown_type {
    refused {coign::guardring -around {q} -type nwell} {-type nwell ptap ntap} {q}
}
test refuse_ring_missing_type {
    refused {coign::guardring -around {q}} {-type required} {q}
}
test refuse_ring_empty_list {
    refused {coign::guardring -around {} -type ptap} {-around empty} {q}
}
test refuse_ring_cell_not_placed {
    refused {coign::guardring -around {q ota_missing} -type ptap} {ota_missing {not placed}} {q}
}
test refuse_ring_cell_named_twice {
    refused {coign::guardring -around {q q} -type ptap} {q twice} {q}
}
test refuse_ring_named_as_its_cell {
    refused {coign::guardring -around {q} -type ptap -name q} {{-name q}} {q}
}
test refuse_ring_net_on_a_port {
    refused {coign::guardring -around {q} -type ntap -net q_B} {{-net q_B} {port B}} {q}
}
test refuse_ntap_net_on_substrate {
    refused {coign::guardring -around {q} -type ntap -net VSS} {{-net VSS} substrate} {q}
}
test refuse_ring_over_another_cell {
    refused {coign::guardring -around {q} -type ptap -name q_bare} {q_bare.mag {not a ring cell}} {q q_bare}
}
test refuse_ring_around_cell_without_substrate {
    set out [file join $scratch no_substrate]
    file delete -force $out
    coign::setup -out $out
    file copy [file join $cases q.spice] $out
    set text [regsub -line {^string coign_substrate C\n} [read_file [file join $cases q.mag]] {}]
    set channel [open [file join $out q.mag] w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {coign::guardring -around {q} -type ptap} message]
    coign::abandon
    expect {$status == 1 && [string first coign_substrate $message] >= 0} "a cell with no substrate port was guarded: $message"
    expect {![file exists [file join $out guard_q.mag]]} "guard_q.mag written"
}

# netlists and labels

foreach {name ports instance} {
    guard_q        {VSS q_E1 q_EN q_B}               {Xq q_E1 q_EN q_B VSS q}
    guard_q24_ntap {VDD VSS q24_E1 q24_EN q24_B}     {Xq24 q24_E1 q24_EN q24_B VSS q24}
} {
    test netlist_$name [string map [list NAME $name PORTS [list $ports] INSTANCE [list $instance]] {
        set text [read_file [file join $cases NAME.spice]]
        expect {[string first ".subckt NAME [join PORTS]\n" $text] >= 0} "ports of NAME.spice"
        expect {[string first "[join INSTANCE]\n" $text] >= 0} "instance line of NAME.spice"
        set child [lindex INSTANCE end]
        expect {[string first ".subckt $child " $text] >= 0} "NAME.spice does not hold $child"
        expect {![regexp {\sm=} $text]} "m= in NAME.spice"
        set mag [read_file [file join $cases NAME.mag]]
        set order {}
        foreach {- label index} [regexp -all -inline {rlabel \S+ [-0-9 ]+ (\S+)\nport (\d+)} $mag] {
            lappend order [list $index $label]
        }
        set labels [lmap pair [lsort -integer -index 0 $order] {lindex $pair 1}]
        expect {$labels eq PORTS} "port numbers of NAME.mag give $labels"
    }]
}

test ring_intent_guard_q {
    set mag [read_file [file join $cases guard_q.mag]]
    expect {[regexp -line {^string coign_rings \{type ptap net VSS around q\}$} $mag]} "guard_q records no ptap ring around q"
}

# the array keeps its devices and nets inside the ring

test extracted_guard_q {
    set counts [count_devices [extract_case guard_q] {VSS C q_B B q_E1 E1 q_EN EN}]
    same_counts $counts [expected_devices sky130_fd_pr__pnp_05v5_W3p40L3p40 1 8 16]
}
test extracted_guard_q24_ntap {
    set counts [count_devices [extract_case guard_q24_ntap] {VSS C q24_B B q24_E1 E1 q24_EN EN}]
    same_counts $counts [expected_devices sky130_fd_pr__pnp_05v5_W3p40L3p40 1 24 24]
}

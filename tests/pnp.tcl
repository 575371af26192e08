# pnp_array: bad input, extracted devices and written netlists

# Device list of a Magic netlist: model, then E1, EN and dummy counts
proc count_devices {text {nets {C C B B E1 E1 EN EN}}} {
    set counts [dict create]
    set devices 0
    foreach line [split $text \n] {
        if {![regexp {^X} $line]} {
            continue
        }
        if {[llength $line] < 5} {
            error "can't read device line \"$line\""
        }
        lassign $line instance collector base emitter model
        foreach terminal {collector base emitter} {
            if {[dict exists $nets [set $terminal]]} {
                set $terminal [dict get $nets [set $terminal]]
            }
        }
        if {![string match sky130_fd_pr__pnp_05v5_* $model]} {
            error "unexpected device $model in \"$line\""
        }
        if {$collector eq "C" && $base eq "C" && $emitter eq "C"} {
            set role dummy
        } elseif {$collector eq "C" && $base eq "B" && $emitter in {E1 EN}} {
            set role $emitter
        } else {
            error "device with terminals $collector $base $emitter"
        }
        dict incr counts $model,$role
        incr devices
    }
    if {$devices == 0} {
        error "no device in the netlist"
    }
    return $counts
}

proc expected_devices {model ones many dummies} {
    set counts [dict create $model,E1 $ones $model,EN $many]
    if {$dummies} {
        dict set counts $model,dummy $dummies
    }
    return $counts
}

proc same_counts {got wanted} {
    foreach key [lsort -unique [concat [dict keys $got] [dict keys $wanted]]] {
        set have [expr {[dict exists $got $key] ? [dict get $got $key] : 0}]
        set want [expr {[dict exists $wanted $key] ? [dict get $wanted $key] : 0}]
        if {$have != $want} {
            error "$key: $have extracted, $want drawn"
        }
    }
}

# bad input

test refuse_unknown_device {
    refused {coign::pnp_array bad -device pnp_zz -ratio 1:8 -pattern centroid3x3} {-device pnp_zz pnp_05v5}
}
test refuse_unknown_kit {
    refused {coign::setup -kit nokit -out [file join $scratch refused nokit]} {-kit nokit sky130A}
}
test refuse_ratio_pattern_cannot_hold {
    refused {coign::pnp_array bad -ratio 1:9 -pattern centroid3x3} {-ratio 1:9 centroid3x3 1:8}
}
test refuse_ratio_of_other_pattern {
    refused {coign::pnp_array bad -ratio 1:24 -pattern centroid3x3} {-ratio 1:24 1:8}
}
test refuse_unknown_pattern {
    refused {coign::pnp_array bad -ratio 1:8 -pattern centroid4x4} {-pattern centroid4x4 centroid3x3 centroid5x5}
}
test refuse_unknown_dummies {
    refused {coign::pnp_array bad -ratio 1:8 -pattern centroid3x3 -dummies half} {-dummies half ring none}
}
test refuse_unknown_size {
    refused {coign::pnp_array bad -ratio 1:8 -pattern centroid3x3 -size 1.00} {-size 1.00 3.40 0.68}
}
test refuse_unknown_option {
    refused {coign::pnp_array bad -ratio 1:8 -pattern centroid3x3 -colour red} {-colour -ratio}
}
test refuse_missing_ratio {
    refused {coign::pnp_array bad -pattern centroid3x3} {-ratio required}
}
test refuse_name_with_space {
    refused {coign::pnp_array "two words" -ratio 1:8 -pattern centroid3x3} {{two words}}
}
test refuse_name_with_slash {
    refused {coign::pnp_array a/b -ratio 1:8 -pattern centroid3x3} {a/b}
}
test refuse_empty_name {
    refused {coign::pnp_array "" -ratio 1:8 -pattern centroid3x3} {{cell name ""}}
}
test refuse_m_on_instance {
    coign::cell_begin test writer {A}
    set status [catch {coign::element x1 {A A A} sky130_fd_pr__pnp_05v5_W3p40L3p40 {m 2}} message]
    coign::abandon
    expect {$status == 1 && [string first m= $message] >= 0} "m= was accepted"
}

# A folder where the .mag should go stops the cell before either file is written
test refuse_folder_in_place_of_mag {
    set out [file join $scratch blocked]
    file mkdir [file join $out blocked.mag]
    coign::setup -out $out
    set status [catch {coign::pnp_array blocked -ratio 1:8 -pattern centroid3x3} message]
    coign::abandon
    expect {$status == 1} "saved over a folder"
    expect {[string first blocked.mag $message] >= 0} "message \"$message\" does not name blocked.mag"
    expect {![file exists [file join $out blocked.spice]]} "blocked.spice written without its .mag"
    expect {[file isdirectory [file join $out blocked.mag]]} "the folder in the way was removed"
}

# extracted devices against each pattern

foreach {name model ones many dummies} {
    q       sky130_fd_pr__pnp_05v5_W3p40L3p40 1 8 16
    q_bare  sky130_fd_pr__pnp_05v5_W3p40L3p40 1 8 0
    q24     sky130_fd_pr__pnp_05v5_W3p40L3p40 1 24 24
    q_small sky130_fd_pr__pnp_05v5_W0p68L0p68 1 8 16
} {
    test extracted_$name [string map [list NAME $name WANTED [list [expected_devices $model $ones $many $dummies]]] {
        same_counts [count_devices [extract_case NAME]] WANTED
    }]
}

# the generator's own netlists: no m=, ports in the order of the labels
foreach name {q q_bare q24 q_small} {
    test netlist_$name [string map [list NAME $name] {
        set text [read_file [file join $cases NAME.spice]]
        expect {![regexp {\sm=} $text]} "m= in NAME.spice"
        expect {[regexp {\.subckt NAME E1 EN B C\n} $text]} "ports of NAME.spice"
        set mag [read_file [file join $cases NAME.mag]]
        set order {}
        foreach {- label index} [regexp -all -inline {rlabel \S+ [-0-9 ]+ (\S+)\nport (\d+)} $mag] {
            lappend order [list $index $label]
        }
        set labels {}
        foreach pair [lsort -integer -index 0 $order] {
            lappend labels [lindex $pair 1]
        }
        expect {$labels eq {E1 EN B C}} "port numbers of NAME.mag give $labels"
    }]
}

# the device counter itself
test counter_catches_missing_unit {
    set counts [count_devices [read_file [file join $root tests cases q_seven_units.spice]]]
    set status [catch {same_counts $counts [expected_devices sky130_fd_pr__pnp_05v5_W3p40L3p40 1 8 16]} message]
    expect {$status == 1 && [string first EN $message] >= 0} "a missing EN unit passed"
}
test counter_catches_extra_unit {
    set counts [dict create sky130_fd_pr__pnp_05v5_W3p40L3p40,E1 2 sky130_fd_pr__pnp_05v5_W3p40L3p40,EN 8]
    set status [catch {same_counts $counts [expected_devices sky130_fd_pr__pnp_05v5_W3p40L3p40 1 8 0]} message]
    expect {$status == 1 && [string first E1 $message] >= 0} "an extra E1 unit passed"
}
test counter_refuses_garbled_netlist {
    set status [catch {count_devices [read_file [file join $root tests cases garbled.spice]]} message]
    expect {$status == 1} "a garbled netlist was counted"
}
test counter_refuses_empty_netlist {
    set status [catch {count_devices ""} message]
    expect {$status == 1} "an empty netlist was counted"
}
test counter_refuses_missing_layout {
    set status [catch {extract_case no_such_case} message]
    expect {$status == 1} "a missing layout was extracted"
}


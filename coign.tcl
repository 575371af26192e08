# coign: analog layout primitives for sky130A, loaded into Magic after the PDK's magicrc

namespace eval coign {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {rules core spice pnp res mos cap guardring layout_check check} {
    source [file join $coign::root coign $part.tcl]
}

coign::setup

# Layout rule check of built cells, from plain tclsh: tclsh tests/layout_check_all.tcl FOLDER CELL ...

source [file join [file dirname [file dirname [file normalize [info script]]]] coign layout_check.tcl]

if {[llength $argv] < 2} {
    puts "usage: tclsh tests/layout_check_all.tcl FOLDER CELL ..."
    exit 1
}
set folder [lindex $argv 0]
set checked 0
set items 0
set failed 0
set broken 0
foreach cell [lrange $argv 1 end] {
    if {[catch {coign::layout_check $cell -folder $folder} result]} {
        puts "layout check: $cell can't run: $result"
        incr broken
        continue
    }
    incr checked
    set failing 0
    foreach item [dict get $result items] {
        incr items
        if {[dict get $item status] eq "pass"} {
            continue
        }
        incr failing
        set place [dict get $item place]
        if {[llength $place] == 2} {
            puts "layout check: $cell [dict get $item rule] fail at [lindex $place 0] [lindex $place 1] um: [dict get $item text]"
        } else {
            puts "layout check: $cell [dict get $item rule] fail: [dict get $item text]"
        }
    }
    if {[dict get $result status] ne "pass" && !$failing} {
        puts "layout check: $cell fail with no failing item"
        set failing 1
    }
    incr failed $failing
}
puts "layout check: $checked of [expr {[llength $argv] - 1}] cells checked, $items items, $failed failed, $broken could not run"
exit [expr {$failed > 0 || $broken > 0}]

# Sources coign.tcl in Magic with tcllib's json package out of reach, then
# runs coign::check on the q of COIGN_FOLDER and prints how each step went.

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]

# json out of reach: no index of it, no library path, and a refusal by name
package forget json
set auto_path {}
package unknown [list apply {{original name args} {
    if {$name eq "json"} {
        return
    }
    uplevel #0 $original [list $name {*}$args]
}} [package unknown]]

if {[catch {package require json} message]} {
    puts "json refused: $message"
} else {
    puts "json found"
    exit 1
}

if {[catch {source [file join $root coign.tcl]} message]} {
    puts "load failed: $message"
    exit 1
}
puts loaded

set status [catch {coign::check q -folder $env(COIGN_FOLDER)} message]
puts "check exited $status: $message"
exit 0

# Shared by the tclsh tests: one line a case, then the count

set passed 0
set failed 0

proc test {name body} {
    global passed failed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# The script must fail, and its message must hold the given words.
proc refused {script words} {
    if {![catch {uplevel #0 $script} message]} {
        error "accepted"
    }
    if {![string match "*$words*" $message]} {
        error "failed for another reason: $message"
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

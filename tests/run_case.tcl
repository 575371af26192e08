# Runs one case script in Magic with coign loaded, writes the LEF of the
# case's cell, then leaves Magic. Magic keeps going after a script error,
# so the exit code is set here.

if {[catch {
    source [file join [file dirname [file normalize [info script]]] .. coign.tcl]
    coign::setup -out $env(COIGN_OUT)
    source $env(COIGN_CASE)
    coign::lef [file rootname [file tail $env(COIGN_CASE)]]
} message]} {
    puts stderr "$env(COIGN_CASE): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0

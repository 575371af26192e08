# Plants a metal1 sliver 0.10 um wide (met1.1 asks for 0.14 um) on the
# right side of the outer metal1 ring of the .mag that CHECK_MAG names.
# The sliver is on net C already, so only DRC can see it.

if {[catch {
    units internal
    snap internal
    set path [file normalize $env(CHECK_MAG)]
    cd [file dirname $path]
    load $path -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    box values $x2 -10 [expr {$x2 + 200}] 10
    paint metal1
    select top cell
    save [file rootname $path]
} message]} {
    puts stderr "sliver: $message"
    exit 1
}
exit 0

# coign's own tests, run inside Magic by make test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root coign.tcl]

set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch
set cases [file join $root build cases]

# Misses of our own cases that stand in signoff/pending as tests:NAME rows
set listed {}
set channel [open [file join $root signoff pending]]
foreach line [split [read $channel] \n] {
    if {[regexp {^tests:(\S+)} $line -> name] && $name ne "*"} {
        lappend listed $name
    }
}
close $channel

set passed 0
set failed 0
set unlisted 0

proc test {name body} {
    global passed failed unlisted listed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        if {$name in $listed} {
            puts "miss  $name (listed in signoff/pending): $message"
        } else {
            incr unlisted
            puts "FAIL  $name: $message"
        }
    } else {
        incr passed
        puts "pass  $name"
        if {$name in $listed} {
            puts "note  $name passes but still stands in signoff/pending"
        }
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# Bad input: the call must fail, its message must hold every given word,
# and the out folder must be left as it was.
proc refused {script words {seeds {}}} {
    global scratch cases
    set out [file join $scratch refused]
    file delete -force $out
    coign::setup -out $out
    foreach seed $seeds {
        file copy [file join $cases $seed.mag] [file join $cases $seed.spice] $out
    }
    set before [lsort [glob -nocomplain -directory $out *]]
    set status [catch {uplevel #0 $script} message]
    coign::abandon
    set after [lsort [glob -nocomplain -directory $out *]]
    expect {$status == 1} "accepted: $script"
    foreach word $words {
        expect {[string first $word $message] >= 0} "message \"$message\" does not name $word"
    }
    expect {$before eq $after} "wrote [lrange $after [llength $before] end]"
}

# Extracts a built case in a folder of its own, so that Magic's netlist
# never lands beside the generator's
proc extract_case {name} {
    global cases scratch
    set folder [file join $scratch extract $name]
    file mkdir $folder
    set mag [file join $cases $name.mag]
    if {![file exists $mag]} {
        error "no built layout $mag"
    }
    file copy -force $mag $folder
    foreach {- child} [regexp -all -inline -line {^use (\S+) } [read_file $mag]] {
        file copy -force [file join $cases $child.mag] $folder
    }
    set here [pwd]
    cd $folder
    try {
        load [file join $folder $name.mag] -silent
        select top cell
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -o [file join $folder $name.extracted.spice]
    } finally {
        cd $here
    }
    set channel [open [file join $folder $name.extracted.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

foreach part {pnp res mos cap guardring check layout_check} {
    source [file join $root tests $part.tcl]
}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]

# SPICE writer: one instance a line, and repeated instances instead of m=

namespace eval coign {
    proc element {name nodes model {parameters {}}} {
        if {[dict exists $parameters m] || [dict exists $parameters mult]} {
            error "coign: $name asks for m=; repeat the instance instead"
        }
        set line "X$name [join $nodes] $model"
        foreach {key value} $parameters {
            append line " $key=$value"
        }
        instance $line
    }

    proc spice_text {name ports lines} {
        variable cell
        set text "* $name, drawn by [dict get $cell command]\n"
        if {[dict exists $cell prelude]} {
            append text [dict get $cell prelude]
        }
        append text ".subckt $name [join $ports]\n"
        foreach line $lines {
            append text $line\n
        }
        append text ".ends\n"
        return $text
    }
}

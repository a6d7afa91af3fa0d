namespace eval gencell {
    namespace export device place rect ports
}

# Gencell names hash their parameters, so a device already made in this
# session (by the top cell, say) is reused rather than drawn twice. A saved
# parent read back from disk leaves its devices as empty cells with no
# parameters, and those are drawn again.
proc gencell::device {gencell args} {
    set parameters [magic::gencell_defaults $gencell sg13g2 [dict create {*}$args]]
    set name ${gencell}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] == 0 || [cellname property $name parameters] eq ""} {
        set name [magic::gencell_makecell sg13g2::$gencell {*}$args]
    }
    return $name
}

proc gencell::place {instance cell x y} {
    getcell $cell child 0 0 parent $x $y
    identify $instance
}

proc gencell::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# one labelled port a pin, numbered in list order
proc gencell::ports {pins} {
    set index 0
    foreach pin $pins {
        lassign $pin name layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $name c $layer
        port make [incr index]
    }
}

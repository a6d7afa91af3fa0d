# tobquad_tails_bbox: {x1 y1 x2 y2} in um, centred on x = 0 (tail I west, Q east); the top micron holds no metal.
# tobquad_tails_pins: list of {name layer x1 y1 x2 y2} in um, one landing per pin, all at the south edge.
# tobquad_tails_nets: list of {name layer x1 y1 x2 y2} in um, one rectangle each on xti and xtq.

source [file join [file dirname [file normalize [info script]]] gencell.tcl]
namespace eval tobquad_tails {
    namespace import ::gencell::*
}

# SIZES
# units XTi1-8 and XTq1-8, en switches XEi and XEq, as in the schematic
set tobquad_tails::unit_w 30
set tobquad_tails::unit_l 2
set tobquad_tails::unit_ng 3
set tobquad_tails::en_w 120
set tobquad_tails::en_l 0.13
set tobquad_tails::en_ng 12

# a rectangle on the I side and its mirror on the Q side
proc tobquad_tails::mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc tobquad_tails::snap {value} {
    expr {[string is double $value] ? round($value * 1000) / 1000.0 : $value}
}

proc tobquad_tails::draw {} {
    variable unit_w
    variable unit_l
    variable unit_ng
    variable en_w
    variable en_l
    variable en_ng

    load tobquad_tails
    box values -1000 -1000 1000 1000
    select area
    delete
    erase *
    box values 0 0 0 0

    # FLOORPLAN
    # Four rows of four units with a dummy unit at each row end. Each row holds
    # two pairs of units of one tail (AA BB or BB AA), so a drain strip shared
    # between units of an odd finger count always stays within one tail.
    # The rows are drawn as two arrays of two, south and north, whose tie rings
    # meet in one tie across the middle: four 10u rows in one ring would leave
    # the diffusion at the middle 20.9 um from the ring, past the 20 um that
    # LU.b allows from a substrate tie; with the middle tie it is 10.4 um at most.
    set rows 4
    set halves {-1 1}
    set half_rows [expr {$rows / [llength $halves]}]
    set units_per_row [expr {16 / $rows}]
    set pattern {{A A B B} {B B A A} {B B A A} {A A B B}}
    set finger [expr {double($unit_w) / $unit_ng}]
    set en_finger [expr {double($en_w) / $en_ng}]
    set en_nf [expr {$en_ng / $rows}]
    if {$en_nf * $rows != $en_ng || $en_finger != $finger} {
        error "tobquad_tails: the en switch must split into $rows rows of $finger um fingers"
    }
    set nf [expr {($units_per_row + 2) * $unit_ng}]

    # Generator geometry: strip pitch l + 0.38 um, row pitch w + 0.44 um with
    # the gate contacts shared between rows, the tie ring's centre 0.37 um
    # beyond the outer contact row, drain vias over 95 % of the strip.
    set pitch [expr {$unit_l + 0.38}]
    set en_pitch [expr {$en_l + 0.38}]
    set row_pitch [expr {$finger + 0.44}]
    set ring_gap 0.37
    set reach [expr {0.95 * ($finger - 0.15) / 2.0 - 0.05}]
    set strip0 [expr {-$nf / 2.0 * $pitch}]
    set en_half [expr {$en_nf / 2.0 * $en_pitch}]
    set en_x [expr {$strip0 - 1.15 - $en_half - 0.15}]
    set ring_x [expr {-$en_x + $en_half + 1.535}]
    # each array's centre sits on its own ring's half height, so the rings meet at y = 0
    set half_y [expr {$half_rows / 2.0 * $row_pitch + $ring_gap}]
    set ring_y [expr {2.0 * $half_y}]
    set column_y [expr {$ring_y - $ring_gap + 0.145}]
    set south [expr {-$ring_y - 2.95}]
    set north [expr {$ring_y + 0.1}]

    # TAIL UNITS
    # 10u fingers at l = 2u. The gate sits at DC on nb_core, so the 35 ohm of
    # each finger's poly (7 ohm/sq, contacted at both ends) costs nothing.
    # Drain vias stop short to clear the metal2 gate bars, and each array's
    # ring is widened to hold both en switches.
    set array [device sg13_lv_nmos w $finger l $unit_l nf $nf m $half_rows guard 1 \
        conn_gates 0 poverlap 1 viasrc 95 viadrn 95 \
        set_x_to_guard [expr {$ring_x + $strip0 - 0.15}]]
    place XT_s $array 0 [expr {-$half_y}]
    place XT_n $array 0 $half_y

    # EN SWITCHES
    # the same 10u fingers, gate at DC, three per row beside the array rows
    set switch [device sg13_lv_nmos w $en_finger l $en_l nf $en_nf m $half_rows guard 0 \
        conn_gates 1 poverlap 1]
    foreach half $halves tag {s n} {
        place XEi_$tag $switch $en_x [expr {$half * $half_y}]
        place XEq_$tag $switch [expr {-$en_x}] [expr {$half * $half_y}]
    }

    # Row centres and gate contact rows, south array first
    set row_ys {}
    set contact_ys {}
    foreach half $halves {
        for {set row 0} {$row < $half_rows} {incr row} {
            lappend row_ys [expr {$half * $half_y + ($row - ($half_rows - 1) / 2.0) * $row_pitch}]
        }
        for {set contact 0} {$contact <= $half_rows} {incr contact} {
            lappend contact_ys [expr {$half * $half_y + ($contact - $half_rows / 2.0) * $row_pitch}]
        }
    }

    # ROW WIRING
    # Metal3 tracks in each row: xti in the top third, vss in the middle and
    # xtq in the bottom third. The switches take ti and tq in their free third.
    set third [expr {($finger - 1.2) / 3.0}]
    set en_left [expr {$en_x - $en_half - 0.2}]
    set en_right [expr {$en_x + $en_half + 0.2}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [lindex $row_ys $row]
        set upper [list [expr {$y + $third / 2.0 + 0.6}] [expr {$y + $reach + 0.05}]]
        set middle [list [expr {$y - $third / 2.0}] [expr {$y + $third / 2.0}]]
        set lower [list [expr {$y - $reach - 0.05}] [expr {$y - $third / 2.0 - 0.6}]]
        set track [dict create xti $upper vss $middle xtq $lower]
        set units [lindex $pattern $row]

        # unit strips: dummies and the even strips on vss
        set xti_end $strip0
        set xtq_end [expr {-$strip0}]
        for {set strip 0} {$strip <= $nf} {incr strip} {
            set x [expr {$strip0 + $strip * $pitch}]
            set offset [expr {$strip - $unit_ng}]
            if {$offset <= 0 || $offset >= $units_per_row * $unit_ng || $offset % 2 == 0} {
                set net vss
            } elseif {[lindex $units [expr {$offset / $unit_ng}]] eq "A"} {
                set net xti
                set xti_end [expr {max($xti_end, $x)}]
            } else {
                set net xtq
                set xtq_end [expr {min($xtq_end, $x)}]
            }
            lassign [dict get $track $net] y1 y2
            rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
        }

        # switch strips: the odd ones, facing the array, carry xti (xtq)
        for {set strip 0} {$strip <= $en_nf} {incr strip} {
            set x [expr {$en_x + $strip * $en_pitch - $en_half}]
            if {$strip % 2 == 1} {
                lassign $upper y1 y2
                lassign $lower q1 q2
            } else {
                lassign $lower y1 y2
                lassign $upper q1 q2
            }
            rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
            rect via2 [expr {-$x - 0.1}] [expr {$q1 + 0.05}] [expr {-$x + 0.1}] [expr {$q2 - 0.05}]
        }

        rect metal3 $en_left [lindex $upper 0] [expr {$xti_end + 0.2}] [lindex $upper 1]
        rect metal3 [expr {$xtq_end - 0.2}] [lindex $lower 0] [expr {-$en_left}] [lindex $lower 1]
        rect metal3 [expr {-$ring_x - 0.2}] [lindex $middle 0] [expr {$ring_x + 0.2}] [lindex $middle 1]
        rect metal3 $en_left [lindex $lower 0] $en_right [lindex $lower 1]
        rect metal3 [expr {-$en_right}] [lindex $upper 0] [expr {-$en_left}] [lindex $upper 1]

        # rows joined on metal4: xti and xtq beside the array, ti and tq over the switches
        lassign $upper u1 u2
        lassign $lower l1 l2
        rect via3 [expr {$strip0 - 1.1}] [expr {$u1 + 0.05}] [expr {$strip0 - 0.5}] [expr {$u2 - 0.05}]
        rect via3 [expr {-$strip0 + 0.5}] [expr {$l1 + 0.05}] [expr {-$strip0 + 1.1}] [expr {$l2 - 0.05}]
        rect via3 [expr {$en_x - 0.9}] [expr {$l1 + 0.05}] [expr {$en_x + 0.5}] [expr {$l2 - 0.05}]
        rect via3 [expr {-$en_x - 0.5}] [expr {$u1 + 0.05}] [expr {-$en_x + 0.9}] [expr {$u2 - 0.05}]

        # vss tracks down to the ring on both sides
        lassign $middle m1 m2
        foreach layer {metal1 metal2} {
            mirrored $layer [expr {-$ring_x - 0.2}] $m1 [expr {-$ring_x + 0.2}] $m2
        }
        foreach layer {via1 via2} {
            mirrored $layer [expr {-$ring_x - 0.15}] [expr {$m1 + 0.05}] \
                [expr {-$ring_x + 0.15}] [expr {$m2 - 0.05}]
        }
    }
    mirrored metal4 [expr {$strip0 - 1.15}] [expr {-$column_y}] [expr {$strip0 - 0.45}] $column_y
    mirrored metal4 [expr {$en_x - 1.1}] $south [expr {$en_x + 0.55}] $column_y

    # GATE BARS
    # nb_core on metal2 across the unit fingers at every contact row, taken
    # up to two metal4 columns. The dummy gates join their own strips on vss.
    set unit_x1 [expr {$strip0 + $unit_ng * $pitch + 0.3}]
    set dummy_x2 [expr {$strip0 + $unit_ng * $pitch - 0.3}]
    set nb_x [expr {2.0 * $pitch}]
    foreach y $contact_ys {
        rect metal2 $unit_x1 [expr {$y - 0.145}] [expr {-$unit_x1}] [expr {$y + 0.145}]
        mirrored metal2 [expr {$strip0 - 0.1}] [expr {$y - 0.145}] $dummy_x2 [expr {$y + 0.145}]
        for {set strip 0} {$strip < $unit_ng} {incr strip} {
            set x [expr {$strip0 + $strip * $pitch}]
            mirrored metal2 [expr {$x - 0.1}] [expr {max($y - $reach, -$ring_y)}] \
                [expr {$x + 0.1}] [expr {min($y + $reach, $ring_y)}]
        }
        foreach layer {via2 via3} {
            mirrored $layer [expr {$nb_x - 0.4}] [expr {$y - 0.1}] [expr {$nb_x + 0.4}] [expr {$y + 0.1}]
        }
        mirrored metal3 [expr {$nb_x - 0.5}] [expr {$y - 0.2}] [expr {$nb_x + 0.5}] [expr {$y + 0.2}]

        # en: the switch gate bars out to a metal2 strap on the ring side
        mirrored metal2 [expr {$en_x - $en_half - 0.85}] [expr {$y - 0.145}] \
            [expr {$en_x + $en_half}] [expr {$y + 0.145}]
    }
    mirrored metal4 [expr {$nb_x - 0.5}] [expr {$south + 0.5}] [expr {$nb_x + 0.5}] $column_y

    # SOUTH EDGE
    set strap_x [expr {$en_x - $en_half - 0.6}]
    mirrored metal2 [expr {$strap_x - 0.25}] [expr {$south + 1.2}] [expr {$strap_x + 0.25}] $column_y
    rect metal2 [expr {$strap_x - 0.25}] [expr {$south + 1.2}] [expr {-$strap_x + 0.25}] \
        [expr {$south + 1.6}]
    rect metal2 [expr {$strap_x - 0.5}] $south [expr {$strap_x + 0.5}] [expr {$south + 1.6}]

    rect metal4 [expr {-$nb_x - 0.5}] [expr {$south + 0.5}] [expr {$nb_x + 0.5}] [expr {$south + 1.3}]
    rect via3 -0.45 [expr {$south + 0.55}] 0.45 [expr {$south + 1.25}]
    rect metal3 -0.5 $south 0.5 [expr {$south + 1.3}]

    mirrored via3 [expr {$en_x - 0.95}] [expr {$south + 0.05}] [expr {$en_x + 0.5}] [expr {$south + 0.95}]
    mirrored metal3 [expr {$en_x - 1.0}] $south [expr {$en_x + 1.0}] [expr {$south + 1.0}]

    set vss_x [expr {-4.0 * $pitch}]
    rect metal1 [expr {$vss_x - 0.5}] $south [expr {$vss_x + 0.5}] [expr {-$ring_y + 0.08}]

    # PINS
    set pins [list \
        [list ti metal3 [expr {$en_x - 1.0}] $south [expr {$en_x + 1.0}] [expr {$south + 1.0}]] \
        [list tq metal3 [expr {-$en_x - 1.0}] $south [expr {-$en_x + 1.0}] [expr {$south + 1.0}]] \
        [list en metal2 [expr {$strap_x - 0.5}] $south [expr {$strap_x + 0.5}] [expr {$south + 1.0}]] \
        [list nb_core metal3 -0.5 $south 0.5 [expr {$south + 1.0}]] \
        [list vss metal1 [expr {$vss_x - 0.5}] $south [expr {$vss_x + 0.5}] [expr {$south + 1.0}]]]
    set nets [list \
        [list xti metal4 [expr {$strip0 - 1.15}] -1.0 [expr {$strip0 - 0.45}] 1.0] \
        [list xtq metal4 [expr {-$strip0 + 0.45}] -1.0 [expr {-$strip0 + 1.15}] 1.0]]
    set pins [lmap pin $pins {lmap value $pin {snap $value}}]
    set nets [lmap net $nets {lmap value $net {snap $value}}]
    ports $pins
    foreach net $nets {
        lassign $net name layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $name c $layer
    }

    # The reported box reaches a micron above the ring, which is the top metal.
    select top cell
    lassign [box values] x1 y1 x2 y2
    set bbox [list $x1 $y1 $x2 [snap [expr {max($y2, $north + 1.0)}]]]
    select clear
    box values 0 0 0 0
    save tobquad_tails
    set ::tobquad_tails_bbox $bbox
    set ::tobquad_tails_pins $pins
    set ::tobquad_tails_nets $nets
}

tobquad_tails::draw

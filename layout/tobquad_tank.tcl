# tobquad_tank_bbox: {x1 y1 x2 y2} of the cell in um; the p/n mirror axis is y = 0, p above.
# tobquad_tank_pins: list of {name layer x1 y1 x2 y2} in um, one landing rectangle per pin:
# d_p d_n on metal6 at the east edge; swb, sw, vss on metal2 and vtune on metal3 at the south edge.

source [file join [file dirname [file normalize [info script]]] gencell.tcl]
namespace eval tobquad_tank {
    namespace import ::gencell::*
}

# a rectangle on the p side and its mirror on the n side
proc tobquad_tank::mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc tobquad_tank::draw {} {
    load tobquad_tank
    box values -1000 -1000 1000 1000
    select area
    delete
    erase *
    box values 0 0 0 0

    # MIM SIZES
    # as in the schematic; the extracted tank was re-centred on them
    set fixed_side 10.1
    set bank_side 14.8

    # FLOORPLAN
    set rppd_x 3.3
    set rppd_y 12.19
    set bank_x 13.29
    set bank_y 15.05
    set switch_pitch 4.08
    set var_x 30.3
    set var_y 11.5
    set vtune_x [expr {$var_x - 8.6}]
    set sw_x [expr {$rppd_x + 1.7}]
    set south -23.64
    # the last micron on the east side carries nothing but the d pins
    set east [expr {$var_x + 8.7}]

    # VARACTORS
    # Eight 10u/0.5u ng=2 per node, drawn as one row of sixteen 5u fingers.
    # Each finger is contacted at both ends, about 6 ohm of 7 ohm/sq salicided
    # poly, so the gate's own Q stays above 150 against a varactor Q near 180.
    # Source and drain vias stop at 90 % to clear the metal2 gate bars.
    set varactor [device sg13_lv_nmos w 5 l 0.5 nf 16 guard 1 conn_gates 1 \
        viasrc 90 viadrn 90]
    place XVp $varactor $var_x $var_y
    place XVn $varactor $var_x [expr {-$var_y}]

    # Gate bars stacked to a metal5 plate, then TopVia1 to the node's metal6.
    # The narrow vtune bus and the bars keep the plates away from vtune.
    foreach side {1 -1} {
        set y [expr {$side * $var_y}]
        foreach bar {1 -1} {
            set y1 [expr {$y + $bar * 2.575}]
            set y2 [expr {$y + $bar * 2.865}]
            set v1 [expr {$y + $bar * 2.62}]
            set v2 [expr {$y + $bar * 2.82}]
            rect metal2 [expr {$var_x - 7.04}] [expr {min($y1, $y2)}] \
                [expr {$var_x + 7.04}] [expr {max($y1, $y2)}]
            rect metal3 [expr {$var_x - 7.09}] [expr {min($y1, $y2)}] \
                [expr {$var_x + 7.09}] [expr {max($y1, $y2)}]
            rect metal4 [expr {$var_x - 7.09}] [expr {min($y1, $y2)}] \
                [expr {$var_x + 7.09}] [expr {max($y1, $y2)}]
            foreach layer {via2 via3 via4} {
                rect $layer [expr {$var_x - 6.99}] [expr {min($v1, $v2)}] \
                    [expr {$var_x + 6.99}] [expr {max($v1, $v2)}]
            }
        }
        rect metal5 [expr {$var_x - 7.4}] [expr {$y - 2.865}] \
            [expr {$var_x + 7.4}] [expr {$y + 2.865}]
    }
    mirrored via5 [expr {$var_x - 7.3}] 9.46 [expr {$var_x + 7.3}] 14.265

    # vtune bus across each row's sources and drains
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {$var_x - 7.04 + 0.88 * $k}]
        mirrored via2 [expr {$x - 0.1}] [expr {$var_y - 0.45}] \
            [expr {$x + 0.1}] [expr {$var_y + 0.45}]
    }
    mirrored metal3 [expr {$vtune_x - 0.5}] [expr {$var_y - 0.5}] \
        [expr {$var_x + 7.14}] [expr {$var_y + 0.5}]
    rect metal3 [expr {$vtune_x - 0.5}] $south [expr {$vtune_x + 0.5}] [expr {$var_y + 0.5}]

    # FIXED MIM
    # XFi sits on the axis. Its top plate joins the d_p metal6 and its bottom
    # plate runs on metal5 into the d_n varactor plate.
    set fixed [device cap_cmim w $fixed_side l $fixed_side]
    place XFi $fixed $var_x 0
    set fixed_cover [expr {$fixed_side / 2.0 + 0.6}]
    rect metal5 [expr {$var_x - 7.4}] -8.635 [expr {$var_x + 7.4}] [expr {-$fixed_cover + 0.6}]

    # RANGE BANK
    set bank [device cap_cmim w $bank_side l $bank_side]
    set bank_cover [expr {$bank_side / 2.0 + 0.6}]
    place XCbp $bank $bank_x $bank_y
    place XCbn $bank $bank_x [expr {-$bank_y}]

    # Switch in 10u fingers, its gate at DC. Two halves of six fingers, with
    # their outer strips on opposite nodes, give b_p and b_n seven strips each.
    set switch [device sg13_lv_nmos w 10 l 0.13 nf 6 guard 1 conn_gates 1]
    set switch_a [expr {$bank_x - $switch_pitch / 2.0}]
    set switch_b [expr {$bank_x + $switch_pitch / 2.0}]
    place XSa $switch $switch_a 0
    place XSb $switch $switch_b 0

    for {set k 0} {$k <= 6} {incr k} {
        foreach center [list $switch_a $switch_b] parity {0 1} {
            set x [expr {$center - 1.53 + 0.51 * $k}]
            if {($k + $parity) % 2 == 0} {
                set y1 1.05
            } else {
                set y1 -4.45
            }
            rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y1 + 3.4}]
        }
    }
    set strap_x1 [expr {$switch_a - 1.73}]
    set strap_x2 [expr {$switch_b + 1.73}]
    mirrored metal3 $strap_x1 1.0 $strap_x2 4.5
    mirrored via3 [expr {$strap_x1 + 0.05}] 1.05 [expr {$strap_x2 - 0.05}] 4.45
    mirrored metal4 $strap_x1 1.0 $strap_x2 4.5
    mirrored via4 [expr {$strap_x1 + 0.05}] 1.05 [expr {$strap_x2 - 0.05}] 4.45
    mirrored metal5 [expr {$strap_x1 - 0.2}] 1.0 [expr {$strap_x2 + 0.2}] \
        [expr {$bank_y - 7.4}]

    # sw: both gate bars joined west of the switch, then south past XCbn
    set join_x [expr {$switch_a - 2.45}]
    mirrored metal2 [expr {$join_x - 0.2}] 5.075 [expr {$switch_b + 1.53}] 5.365
    rect metal2 [expr {$join_x - 0.2}] -5.365 [expr {$join_x + 0.2}] 5.365
    rect metal2 [expr {$sw_x - 0.5}] -5.365 $join_x -5.075
    rect metal2 [expr {$sw_x - 0.5}] $south [expr {$sw_x + 0.5}] -5.075

    # rppd returns, b ends at the far edges and swb ends joined on the axis
    set rppd [device rppd w 0.5 l 20 bar 0]
    place XRp $rppd $rppd_x $rppd_y
    place XRn $rppd $rppd_x [expr {-$rppd_y}]
    set pad_y [expr {$rppd_y + 10.28}]
    foreach layer {metal2 metal3 metal4} {
        mirrored $layer [expr {$rppd_x - 0.25}] [expr {$pad_y - 0.25}] \
            [expr {$rppd_x + 0.25}] [expr {$pad_y + 0.25}]
    }
    foreach layer {via2 via3 via4} {
        mirrored $layer [expr {$rppd_x - 0.15}] [expr {$pad_y - 0.15}] \
            [expr {$rppd_x + 0.15}] [expr {$pad_y + 0.15}]
    }
    mirrored metal5 [expr {$rppd_x - 0.35}] [expr {$pad_y - 0.4}] \
        [expr {$bank_x - 7.0}] [expr {$pad_y + 0.3}]
    rect metal2 [expr {$rppd_x - 0.2}] -2.1 [expr {$rppd_x + 0.2}] 2.1
    rect metal2 0 -0.2 [expr {$rppd_x + 0.2}] 0.2
    rect metal2 0 $south 1.0 0.2

    # TANK NODES ON METAL6
    # Every MIM is covered with 0.6 um to spare (MIM.e) before the covers and
    # the varactor plates join. d_n keeps the TM1 space to the XFi cover.
    mirrored metal6 [expr {$bank_x - $bank_cover}] [expr {$bank_y - $bank_cover}] \
        [expr {$bank_x + $bank_cover}] [expr {$bank_y + $bank_cover}]
    mirrored metal6 [expr {$bank_x + $bank_cover}] 9.14 $east 14.6
    rect metal6 [expr {$var_x - $fixed_cover}] [expr {-$fixed_cover}] [expr {$var_x + $fixed_cover}] 9.14

    # SUBSTRATE
    # guard rings joined on metal1 under XFi, across the switch and to the returns
    rect metal1 [expr {$var_x - 0.3}] [expr {-$var_y + 3.01}] \
        [expr {$var_x + 0.3}] [expr {$var_y - 3.01}]
    rect metal1 [expr {$switch_b + 1.96}] -0.3 [expr {$var_x + 0.3}] 0.3
    mirrored metal1 [expr {$rppd_x + 0.73}] 3.3 [expr {$switch_a - 1.96}] 3.7
    rect metal1 [expr {$var_x - 0.5}] $south [expr {$var_x + 0.5}] \
        [expr {-$var_y - 3.01}]
    rect via1 [expr {$var_x - 0.45}] [expr {$south + 0.05}] \
        [expr {$var_x + 0.45}] [expr {$south + 1.95}]
    rect metal2 [expr {$var_x - 1.0}] $south [expr {$var_x + 1.0}] [expr {$south + 2.0}]

    # PINS
    set pins [list \
        [list d_p metal6 [expr {$east - 2.5}] 9.14 $east 14.6] \
        [list d_n metal6 [expr {$east - 2.5}] -14.6 $east -9.14] \
        [list vtune metal3 [expr {$vtune_x - 0.5}] $south \
            [expr {$vtune_x + 0.5}] [expr {$south + 1.0}]] \
        [list sw metal2 [expr {$sw_x - 0.5}] $south \
            [expr {$sw_x + 0.5}] [expr {$south + 1.0}]] \
        [list swb metal2 0 $south 1.0 [expr {$south + 1.0}]] \
        [list vss metal2 [expr {$var_x - 1.0}] $south \
            [expr {$var_x + 1.0}] [expr {$south + 2.0}]]]
    set pins [lmap pin $pins {
        lmap value $pin {
            expr {[string is double $value] ? round($value * 1000) / 1000.0 : $value}
        }
    }]
    ports $pins
    box values [expr {$bank_x - 1.0}] 5.0 [expr {$bank_x + 1.0}] 6.0
    label b_p c metal5
    box values [expr {$bank_x - 1.0}] -6.0 [expr {$bank_x + 1.0}] -5.0
    label b_n c metal5

    select top cell
    set bbox [box values]
    select clear
    box values 0 0 0 0
    save tobquad_tank
    set ::tobquad_tank_bbox $bbox
    set ::tobquad_tank_pins $pins
}

tobquad_tank::draw

source [file join [file dirname [file normalize [info script]]] gencell.tcl]
namespace eval tobquad_bias {
    namespace import ::gencell::*
}

# SIZES
# Widths are the schematic's totals and the generator takes each finger's
# width, so every finger drawn is one finger there.
set tobquad_bias::diode_w 9.6
set tobquad_bias::diode_l 2
set tobquad_bias::pdiode_w 80
set tobquad_bias::pdiode_ng 4
set tobquad_bias::pmirror_w 320
set tobquad_bias::pmirror_ng 16
set tobquad_bias::mirror_l 2
set tobquad_bias::bdiode_w 78
set tobquad_bias::bdiode_ng 4
set tobquad_bias::bdiode_l 0.8
set tobquad_bias::bdeg_w 4
set tobquad_bias::bdeg_ng 4
set tobquad_bias::fc_w 200
set tobquad_bias::fc_ng 2
set tobquad_bias::fc_l 10
set tobquad_bias::dc_w 160
set tobquad_bias::dc_ng 16
set tobquad_bias::dc_l 2
set tobquad_bias::db_w 720
set tobquad_bias::db_ng 18
set tobquad_bias::db_l 0.8
set tobquad_bias::enbn_w 24
set tobquad_bias::enbn_ng 2
set tobquad_bias::enbp_w 16
set tobquad_bias::enbp_ng 2
set tobquad_bias::ensn_w 20
set tobquad_bias::ensn_ng 2
set tobquad_bias::ensp_w 64
set tobquad_bias::ensp_ng 8
set tobquad_bias::swn_w 4
set tobquad_bias::swp_w 10
set tobquad_bias::swp_ng 2
set tobquad_bias::swbn_w 0.5
set tobquad_bias::swbp_w 1
set tobquad_bias::filter_l 20
set tobquad_bias::vgr_l 7.5
set tobquad_bias::vgc_side 36.5

proc tobquad_bias::snap {value} {
    expr {round($value * 1000) / 1000.0}
}

proc tobquad_bias::box_rect {layer x1 y1 x2 y2} {
    rect $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# Cuts from metal level low up to high over one area, each metal grown by gx
# and gy round it. A 0.2 um device strip takes gx = 0: the strip and the
# metal above it then enclose the cut by 5 nm on its sides and by 50 nm at
# its ends, which the via rules accept.
proc tobquad_bias::stack {low high x1 y1 x2 y2 {gx 0.05} {gy 0.05}} {
    for {set level $low} {$level <= $high} {incr level} {
        box_rect metal$level [expr {$x1 - $gx}] [expr {$y1 - $gy}] \
            [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    }
    for {set level $low} {$level < $high} {incr level} {
        box_rect via$level $x1 $y1 $x2 $y2
    }
}

# vias up from the metal2 of the device strip at x, over y1 to y2
proc tobquad_bias::strip {low high x y1 y2} {
    stack $low $high [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 0 0.05
}

# vias up from the metal2 of a strip of a turned device, at y over x1 to x2
proc tobquad_bias::strip_across {low high y x1 x2} {
    stack $low $high $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}] 0.05 0
}

# A device turned a quarter, so that its fingers run east-west. Strips, bars
# and rings then lie at the same offsets from its centre, with x and y swapped.
proc tobquad_bias::place_turned {instance cell x y} {
    getcell $cell 90 child 0 0 parent $x $y
    identify $instance
}

# Generator geometry: strip pitch l + 0.38 um, strips centred on the device,
# gate bars and contact rows w/2 + 0.22 um from its centre, and the guard
# ring's metal1 0.16 um wide, 0.51 um beyond the end strips, w/2 + 0.59 um
# from the centre and 0.46 um inside the cell box.
proc tobquad_bias::pitch {l} {
    expr {$l + 0.38}
}

proc tobquad_bias::strip_x {x nf l k} {
    expr {$x + ($k - $nf / 2.0) * [pitch $l]}
}

proc tobquad_bias::ring_x {x nf l side} {
    expr {$x + $side * ($nf / 2.0 * [pitch $l] + 0.51)}
}

proc tobquad_bias::gate_y {w} {
    expr {$w / 2.0 + 0.22}
}

# guard ring metal1 centre line, on the side given by the sign of half_height
proc tobquad_bias::ring_y {centre half_height} {
    expr {$centre + $half_height + ($half_height < 0 ? 0.46 : -0.46)}
}

# Metal1 from a device's end strip at x to its guard ring on the given side,
# over y1 to y2: the end strips of the small devices are sources.
proc tobquad_bias::to_ring {x side y1 y2} {
    box_rect metal1 [expr {$x - $side * 0.15}] $y1 [expr {$x + $side * 0.59}] $y2
}

proc tobquad_bias::draw {} {
    variable diode_w
    variable diode_l
    variable pdiode_w
    variable pdiode_ng
    variable pmirror_w
    variable pmirror_ng
    variable mirror_l
    variable bdiode_w
    variable bdiode_ng
    variable bdiode_l
    variable bdeg_w
    variable bdeg_ng
    variable fc_w
    variable fc_ng
    variable fc_l
    variable dc_w
    variable dc_ng
    variable dc_l
    variable db_w
    variable db_ng
    variable db_l
    variable enbn_w
    variable enbn_ng
    variable enbp_w
    variable enbp_ng
    variable ensn_w
    variable ensn_ng
    variable ensp_w
    variable ensp_ng
    variable swn_w
    variable swp_w
    variable swp_ng
    variable swbn_w
    variable swbp_w
    variable filter_l
    variable vgr_l
    variable vgc_side

    load tobquad_bias
    box values -1000 -1000 1000 1000
    select area
    delete
    erase *
    erase labels
    box values 0 0 0 0

    # FLOORPLAN
    # The filter capacitor's two 100 um fingers run east-west in a band along
    # the north edge, with the buffer diode and its degeneration device in the
    # corner east of it. Below the band, from west to east: the enable
    # drivers, the core's enable dummy turned a quarter, the buffer's enable
    # dummy, a column of the two rppd resistors, the core reference and band
    # inverters with free routing space above them, and the PMOS mirror in
    # two rows. The vg MIM lies over the dummies and the west half of the
    # band. Outputs and vdd leave at the north edge, inputs and vss at the
    # south edge.
    set width 116.4
    set height 68.0
    set fc_x 52.05
    set fc_y 55.65
    set dc_x 23.45
    set dc_y 22.05
    set db_x 41.09
    set db_y 22.05
    set rppd_x 59.42
    set filter_y 13.45
    set vgr_y 30.2
    set pair_x 102.33
    set pair_y 22.64
    set bd_x 106.43
    set bd_y $fc_y
    set bdeg_x 112.6
    set bdeg_y 46.5
    set mim_x 37.5
    set mim_y 46.9
    set diode_x 67.0
    set sink_x 70.4
    set ref_y 6.85
    set inv_x 77.5
    set invb_x 82.0
    set swn_y 4.1
    set swp_y 11.6
    set swbn_y 4.1
    set swbp_y 9.1

    # ports and route columns
    set en_x 2.48
    set en_sw_x 9.1
    set vss_x 30.0
    set iref_x 61.6
    set band_x 74.0
    set sw_x [expr {$inv_x + 2.0}]
    set swb_x [expr {$invb_x - 0.255}]
    set swb_port_x 88.0
    set nb_core_x 57.45
    set nb_core_port_x 50.0
    set vdd_x 76.0
    set nb_buf_x 100.0
    set north [expr {$height - 1.0}]

    # SUBSTRATE RING
    foreach {x1 y1 x2 y2} [list 0 0 $width 0.6  0 [expr {$height - 0.6}] $width $height \
            0 0 0.6 $height  [expr {$width - 0.6}] 0 $width $height] {
        box_rect psubdiff $x1 $y1 $x2 $y2
        box_rect metal1 $x1 $y1 $x2 $y2
        box_rect psubdiffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] \
            [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }

    # FILTER CAPACITOR
    # XFC's fingers are all vss but the gate. A metal3 sheet over the band
    # ties the strips to the substrate ring and shields nb_core from the
    # risers that cross the band to the north ports.
    set fc_finger [expr {$fc_w / double($fc_ng)}]
    place_turned XFC [device sg13_lv_nmos w $fc_finger l $fc_l nf $fc_ng guard 1 conn_gates 1 \
        viasrc 90 viadrn 90] $fc_x $fc_y
    set fc_bar_x [expr {$fc_x - [gate_y $fc_finger]}]
    set fc_strip_end [expr {$fc_x + 0.45 * $fc_finger}]
    set fc_sheet [list [expr {$fc_y - $fc_ng / 2.0 * [pitch $fc_l] - 0.15}] \
        [expr {$fc_y + $fc_ng / 2.0 * [pitch $fc_l] + 0.15}]]

    # CORE ENABLE DUMMY
    # Turned a quarter to fit beside the drivers. A metal3 track down its
    # middle takes every strip.
    set dc_finger [expr {$dc_w / double($dc_ng)}]
    place_turned XDC [device sg13_lv_nmos w $dc_finger l $dc_l nf $dc_ng guard 1 conn_gates 1 \
        viasrc 90 viadrn 90] $dc_x $dc_y
    set dc_half [expr {$dc_ng / 2.0 * [pitch $dc_l]}]

    # ENABLE DRIVERS
    # One row along the south edge, bottoms aligned so that the en gate bars
    # of XENBN and XENBP lie on one line.
    set enable_bottom 1.0
    set drivers [list \
        XENBN sg13_lv_nmos $enbn_w $enbn_ng 2.48 \
        XENSN sg13_lv_nmos $ensn_w $ensn_ng 5.79 \
        XENSP sg13_lv_pmos $ensp_w $ensp_ng 10.63 \
        XENBP sg13_lv_pmos $enbp_w $enbp_ng 15.47]
    foreach {name type w ng x} $drivers {
        set driver_finger [expr {$w / double($ng)}]
        set y [expr {$enable_bottom + $driver_finger / 2.0 + 1.05}]
        place $name [device $type w $driver_finger l 0.13 nf $ng guard 1 conn_gates 1 \
            viasrc 90 viadrn 90] $x $y
        set driver($name) [list $x $y $driver_finger $ng]
    }
    # one NWell over both PMOS drivers
    lassign $driver(XENSP) ensp_x ensp_y ensp_finger
    lassign $driver(XENBP) enbp_x enbp_y enbp_finger
    box_rect nwell [expr {$ensp_x + 2.9}] $enable_bottom [expr {$enbp_x - 1.4}] \
        [expr {$enable_bottom + $ensp_finger + 2.1}]

    # BUFFER ENABLE DUMMY
    set db_finger [expr {$db_w / double($db_ng)}]
    place XDB [device sg13_lv_nmos w $db_finger l $db_l nf $db_ng guard 1 conn_gates 1 \
        viasrc 90 viadrn 90] $db_x $db_y
    set db_last [strip_x $db_x $db_ng $db_l $db_ng]

    # FILTER AND GATE BIAS RESISTORS
    set filter [device rppd w 0.5 l $filter_l bar 0]
    place XFILTER $filter $rppd_x $filter_y
    set vgr [device rppd w 1 l $vgr_l bar 0]
    place XVGR $vgr $rppd_x $vgr_y
    set filter_low [expr {$filter_y - $filter_l / 2.0 - 0.28}]
    set filter_high [expr {$filter_y + $filter_l / 2.0 + 0.28}]
    set vgr_low [expr {$vgr_y - $vgr_l / 2.0 - 0.28}]
    set vgr_high [expr {$vgr_y + $vgr_l / 2.0 + 0.28}]

    # CORE REFERENCE
    # The diode and the sink are one mirror pair on a shared ring, in the
    # same orientation with their drains to the west.
    set diode [device sg13_lv_nmos w $diode_w l $diode_l nf 1 guard 1]
    place XDIODE $diode $diode_x $ref_y
    place XSINK $diode $sink_x $ref_y
    set half_strip [expr {[pitch $diode_l] / 2.0}]
    set ref_low [expr {$ref_y - $diode_w / 2.0 + 0.25}]
    set ref_high [expr {$ref_y + $diode_w / 2.0 - 0.25}]
    set ref_pad [expr {$ref_y - [gate_y $diode_w]}]

    # PMOS MIRROR
    # XPDIODE and XPMIRROR share two rows of ten 20u fingers in one NWell,
    # stacked on a shared ring line, with gates joined by the generator's bars
    # since both are pfeed. The even strips are sources. In each row the
    # middle one of the five drain strips is the diode's (MMDMM), which puts
    # both devices' centroids on the pair's centre.
    set pair_ng [expr {($pdiode_ng + $pmirror_ng) / 2}]
    set pair_finger [expr {$pmirror_w / double($pmirror_ng)}]
    set pair [device sg13_lv_pmos w $pair_finger l $mirror_l nf $pair_ng guard 1 conn_gates 1 \
        viasrc 90 viadrn 90]
    set row_step [expr {$pair_finger / 2.0 + 0.59}]
    set pair_south [expr {$pair_y - $row_step}]
    set pair_north [expr {$pair_y + $row_step}]
    place XPAIR_south $pair $pair_x $pair_south
    place XPAIR_north $pair $pair_x $pair_north
    set diode_strips {5}
    set mirror_strips {1 3 7 9}
    set pair_strip0 [strip_x $pair_x $pair_ng $mirror_l 0]
    set pair_last [strip_x $pair_x $pair_ng $mirror_l $pair_ng]
    set south_strip_top [expr {$pair_south + 0.45 * $pair_finger}]
    set north_strip_bottom [expr {$pair_north - 0.45 * $pair_finger}]

    # The inner gate bars, 0.29 um tall over their pads, are joined on metal2
    # over the shared ring, and each row's diode strips run on metal2 into
    # its inner bar.
    set inner_bar [expr {[gate_y $pair_finger] - 0.145}]
    box_rect metal2 $pair_strip0 [expr {$pair_south + $inner_bar}] $pair_last \
        [expr {$pair_north - $inner_bar}]
    foreach k $diode_strips {
        set x [strip_x $pair_x $pair_ng $mirror_l $k]
        box_rect metal2 [expr {$x - 0.1}] [expr {$south_strip_top - 0.1}] [expr {$x + 0.1}] \
            [expr {$pair_south + $inner_bar}]
        box_rect metal2 [expr {$x - 0.1}] [expr {$pair_north - $inner_bar}] [expr {$x + 0.1}] \
            [expr {$north_strip_bottom + 0.1}]
    }

    # Metal3 tracks led west: pfeed to the south row's diode strip, vdd over
    # the inner ends of both rows, nb_buf across the north row. The south
    # row's nb_buf track meets the north one through the riser to XBDIODE.
    set pfeed_link {16.0 17.0}
    set vdd_track {18.5 25.5}
    set nb_buf_track {27.5 31.0}
    set nb_buf_south {5.0 9.0}

    # BUFFER DIODE AND DEGENERATION
    # In the corner east of the band. The degeneration device is two halves
    # of two 1u fingers on a shared ring, so that every source is an end strip
    # that meets its ring on metal1. The strip metal is cut back to 85 % and
    # padded to the metal2 minimum area below.
    set bd_finger [expr {$bdiode_w / double($bdiode_ng)}]
    place XBDIODE [device sg13_lv_nmos w $bd_finger l $bdiode_l nf $bdiode_ng guard 1 \
        conn_gates 1 viasrc 90 viadrn 90] $bd_x $bd_y
    set bd_strip0 [strip_x $bd_x $bdiode_ng $bdiode_l 0]
    set bd_last [strip_x $bd_x $bdiode_ng $bdiode_l $bdiode_ng]
    set bd_nb_buf [list [expr {$bd_y + 2.5}] [expr {$bd_y + [gate_y $bd_finger] + 0.15}]]
    set bd_bsource [list [expr {$bdeg_y - 0.15}] [expr {$bd_y - 2.5}]]
    set bdeg_finger [expr {$bdeg_w / double($bdeg_ng)}]
    set bdeg_half [device sg13_lv_nmos w $bdeg_finger l 0.13 nf 2 guard 1 conn_gates 1 \
        viasrc 85 viadrn 85]
    set bdeg_xs [list [expr {$bdeg_x - 1.02}] [expr {$bdeg_x + 1.02}]]
    foreach x $bdeg_xs name {XBDEG_west XBDEG_east} {
        place $name $bdeg_half $x $bdeg_y
    }

    # BAND INVERTERS
    # Static levels, so gate resistance does not matter. XSWBN's gate is
    # contacted on metal1 alone, because metal2 pads on a 0.5 um finger come
    # too close to its strips (M2.b). Its ring then has metal1 only over its
    # contacts and none on top, and the gate leaves northwards on metal1.
    place XSWN [device sg13_lv_nmos w $swn_w l 0.13 nf 1 guard 1] $inv_x $swn_y
    place XSWP [device sg13_lv_pmos w [expr {$swp_w / $swp_ng}] l 0.13 nf $swp_ng guard 1 \
        conn_gates 1] $inv_x $swp_y
    place XSWBN [device sg13_lv_nmos w $swbn_w l 0.13 nf 1 guard 1 viagate 0 gtc 0 \
        full_metal 0] $invb_x $swbn_y
    place XSWBP [device sg13_lv_pmos w $swbp_w l 0.13 nf 1 guard 1] $invb_x $swbp_y
    set sw_jog [list 6.3 6.7]

    # GATE CAPACITOR
    # 36.5 um is over the generator's 30 um limit, which is its own, not a rule
    place XVGC [device cap_cmim w $vgc_side l $vgc_side wmax 40 lmax 40] $mim_x $mim_y
    set plate [expr {$vgc_side / 2.0 + 0.6}]

    # NB_CORE
    # One metal2 line under the band takes XFC's west bar and both bars of
    # XDC, and meets the filter's head through a column east of XDB. The
    # west bar also runs north to a line over the substrate ring that leads
    # to the port. Every extension of a bar is 0.2 um wide, as the bar is
    # over the end strips, so that no joint leaves a notch (M2.b).
    set core_line [list [expr {$nb_core_x - 0.15}] [expr {$nb_core_x + 0.15}]]
    set core_low {43.2 43.4}
    box_rect metal2 [expr {$fc_bar_x - 0.1}] [lindex $core_low 0] [expr {$fc_bar_x + 0.1}] \
        [expr {$north + 0.7}]
    foreach side {-1 1} {
        set x [expr {$dc_x + $side * [gate_y $dc_finger]}]
        box_rect metal2 [expr {$x - 0.1}] [expr {$dc_y + $dc_half - 0.2}] [expr {$x + 0.1}] \
            [lindex $core_low 1]
    }
    box_rect metal2 [expr {$fc_bar_x - 0.1}] [lindex $core_low 0] [lindex $core_line 1] \
        [lindex $core_low 1]
    box_rect metal2 [lindex $core_line 0] [expr {$filter_high - 0.15}] [lindex $core_line 1] \
        [lindex $core_low 1]
    box_rect metal2 [lindex $core_line 0] [expr {$filter_high - 0.15}] [expr {$rppd_x + 0.1}] \
        [expr {$filter_high + 0.15}]
    box_rect metal2 [expr {$fc_bar_x - 0.1}] [expr {$north + 0.4}] \
        [expr {$nb_core_port_x + 0.15}] [expr {$north + 0.7}]
    stack 2 3 [expr {$nb_core_port_x - 0.1}] [expr {$north + 0.45}] [expr {$nb_core_port_x + 0.1}] \
        [expr {$north + 0.65}] 0.05 0.05
    box_rect metal3 [expr {$nb_core_port_x - 0.5}] $north [expr {$nb_core_port_x + 0.5}] $height

    # VSS IN THE BAND
    # The MIM's bottom plate comes down onto the sheet in two places, and
    # XFC's ring meets the substrate ring on metal1.
    foreach k {-1 0 1} {
        set y [expr {$fc_y + $k * [pitch $fc_l]}]
        strip_across 2 3 $y [expr {2 * $fc_x - $fc_strip_end + 0.5}] [expr {$fc_strip_end - 0.5}]
    }
    box_rect metal3 0.1 [lindex $fc_sheet 0] [expr {$fc_strip_end + 0.15}] [lindex $fc_sheet 1]
    stack 1 3 0.15 [expr {$fc_y - 3.0}] 0.45 [expr {$fc_y + 3.0}]
    box_rect metal1 0.5 [expr {$fc_y - 0.5}] [expr {$fc_x - $fc_finger / 2.0 - 0.51}] \
        [expr {$fc_y + 0.5}]
    foreach x [list [expr {$mim_x - 14.0}] [expr {$mim_x + 12.0}]] {
        stack 3 5 $x [expr {$fc_y + 4.0}] [expr {$x + 2.0}] [expr {$fc_y + 6.0}]
    }

    # ENB
    # One metal3 track through the drivers, across XDC's middle track and
    # over every strip of XDB.
    set enb_track {6.6 8.6}
    lassign $enb_track y1 y2
    foreach name {XENBN XENBP} {
        lassign $driver($name) x
        strip 2 3 $x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }
    box_rect metal3 [expr {$en_x - 0.1}] $y1 [expr {$db_last + 0.1}] $y2
    foreach name {XENSN XENSP} {
        lassign $driver($name) x y driver_finger
        set bar [expr {$y + [gate_y $driver_finger]}]
        stack 2 3 [expr {$x - 0.3}] [expr {$bar - 0.1}] [expr {$x + 0.3}] [expr {$bar + 0.1}] 0.05 0
        box_rect metal3 [expr {$x - 0.35}] $y2 [expr {$x + 0.35}] [expr {$bar + 0.15}]
    }
    for {set k 0} {$k <= $dc_ng} {incr k} {
        strip_across 2 3 [expr {$dc_y + ($k - $dc_ng / 2.0) * [pitch $dc_l]}] \
            [expr {$dc_x - 0.95}] [expr {$dc_x + 0.95}]
    }
    box_rect metal3 [expr {$dc_x - 1.0}] [expr {$dc_y - $dc_half - 0.15}] [expr {$dc_x + 1.0}] \
        [expr {$dc_y + $dc_half + 0.15}]
    for {set k 0} {$k <= $db_ng} {incr k} {
        strip 2 3 [strip_x $db_x $db_ng $db_l $k] [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }

    # EN
    # Both gate bars along the bottom, joined on metal4 over the other drivers
    set en_bar [expr {$enable_bottom + 0.83}]
    foreach name {XENBN XENBP} {
        lassign $driver($name) x
        stack 2 4 [expr {$x - 0.3}] [expr {$en_bar - 0.1}] [expr {$x + 0.3}] \
            [expr {$en_bar + 0.1}] 0.05 0.05
    }
    box_rect metal4 [expr {$en_x - 0.35}] [expr {$en_bar - 0.15}] [expr {$enbp_x + 0.35}] \
        [expr {$en_bar + 0.15}]
    box_rect metal3 [expr {$en_x - 0.5}] 0 [expr {$en_x + 0.5}] [expr {$en_bar + 0.15}]

    # EN_SW
    set en_sw_track {3.0 4.4}
    lassign $en_sw_track y1 y2
    lassign $driver(XENSN) x
    strip 2 3 $x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    foreach k {1 3 5 7} {
        strip 2 3 [strip_x $ensp_x $ensp_ng 0.13 $k] [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }
    box_rect metal3 [expr {$x - 0.1}] $y1 [expr {[strip_x $ensp_x $ensp_ng 0.13 7] + 0.1}] $y2
    box_rect metal3 [expr {$en_sw_x - 0.5}] 0 [expr {$en_sw_x + 0.5}] $y2

    # IREF
    # The diode's drain and both gates meet the filter's head on one metal3 track
    set iref_track [list [expr {$ref_pad - 0.25}] 3.7]
    lassign $iref_track y1 y2
    set diode_d [expr {$diode_x - $half_strip}]
    strip 2 3 $diode_d [expr {$ref_low + 0.6}] [expr {$y2 - 0.1}]
    foreach x [list $diode_x $sink_x] {
        stack 2 3 [expr {$x - 0.3}] [expr {$ref_pad - 0.1}] [expr {$x + 0.3}] \
            [expr {$ref_pad + 0.1}] 0.05 0.05
    }
    stack 2 3 [expr {$rppd_x - 0.13}] [expr {$filter_low - 0.2}] [expr {$rppd_x + 0.13}] \
        [expr {$filter_low + 0.2}]
    box_rect metal3 [expr {$rppd_x - 0.4}] $y1 [expr {$sink_x + 0.4}] $y2
    box_rect metal3 [expr {$iref_x - 0.5}] 0 [expr {$iref_x + 0.5}] $y1

    # PFEED
    # The sink's drain rises on metal4 over its ring, then a metal3 link runs
    # east above the inverters to the diode strip of the pair's south row.
    set sink_d [expr {$sink_x - $half_strip}]
    lassign $pfeed_link y1 y2
    strip 2 4 $sink_d [expr {$ref_high - 1.5}] [expr {$ref_high - 0.1}]
    box_rect metal4 [expr {$sink_d - 0.25}] [expr {$ref_high - 1.6}] [expr {$sink_d + 0.25}] $y2
    stack 3 4 [expr {$sink_d - 0.2}] [expr {$y1 + 0.1}] [expr {$sink_d + 0.2}] [expr {$y2 - 0.1}]
    box_rect metal3 [expr {$sink_d - 0.25}] $y1 \
        [expr {[strip_x $pair_x $pair_ng $mirror_l [lindex $diode_strips end]] + 0.1}] $y2
    foreach k $diode_strips {
        strip 2 3 [strip_x $pair_x $pair_ng $mirror_l $k] [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }

    # NB_BUF
    # The mirror's drains in the north row, XDB's top gate bar and a metal4
    # riser meet on one metal3 track. The riser runs from the south row's
    # track up to XBDIODE's drains and top gate bar. The port leaves from the
    # diode's metal3 over the east end of the band.
    lassign $nb_buf_south s1 s2
    lassign $nb_buf_track y1 y2
    foreach k $mirror_strips {
        set x [strip_x $pair_x $pair_ng $mirror_l $k]
        strip 2 3 $x [expr {$s1 + 0.1}] [expr {$s2 - 0.1}]
        strip 2 3 $x [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
    }
    set mirror_west [strip_x $pair_x $pair_ng $mirror_l [lindex $mirror_strips 0]]
    set mirror_east [strip_x $pair_x $pair_ng $mirror_l [lindex $mirror_strips end]]
    box_rect metal3 [expr {$mirror_west - 0.1}] $s1 [expr {$mirror_east + 0.1}] $s2
    set db_bar [expr {$db_y + [gate_y $db_finger]}]
    set db_riser 54.2
    stack 2 3 [expr {$db_last - 2.2}] [expr {$db_bar - 0.1}] [expr {$db_last - 1.0}] \
        [expr {$db_bar + 0.1}] 0.05 0
    box_rect metal3 [expr {$db_last - 2.25}] [expr {$db_bar - 0.2}] [expr {$db_riser + 0.3}] \
        [expr {$db_bar + 0.2}]
    box_rect metal3 [expr {$db_riser - 0.3}] $y1 [expr {$db_riser + 0.3}] [expr {$db_bar + 0.2}]
    box_rect metal3 [expr {$db_riser - 0.3}] $y1 [expr {$mirror_east + 0.1}] $y2
    lassign $bd_nb_buf t1 t2
    foreach k {1 3} {
        strip 2 3 [strip_x $bd_x $bdiode_ng $bdiode_l $k] [expr {$t1 + 0.1}] \
            [expr {$bd_y + 0.45 * $bd_finger + 0.1}]
    }
    box_rect metal3 [expr {$bd_strip0 - 0.1}] $t1 [expr {$bd_last + 0.1}] $t2
    stack 2 3 [expr {$bd_x - 0.25}] [expr {$t2 - 0.25}] [expr {$bd_x + 0.25}] [expr {$t2 - 0.05}] \
        0.05 0
    set nb_buf_riser 106.0
    box_rect metal4 [expr {$nb_buf_riser - 0.25}] $s1 [expr {$nb_buf_riser + 0.25}] $t2
    foreach {low high} [list $s1 $s2 $y1 $y2] {
        stack 3 4 [expr {$nb_buf_riser - 0.2}] [expr {$low + 0.1}] [expr {$nb_buf_riser + 0.2}] \
            [expr {$high - 0.1}]
    }
    stack 3 4 [expr {$nb_buf_riser - 0.2}] [expr {$t1 + 0.1}] [expr {$nb_buf_riser + 0.2}] \
        [expr {$t2 - 0.35}]
    box_rect metal3 [expr {$nb_buf_x - 0.5}] [expr {$t1 + 3.0}] $bd_strip0 $t2
    box_rect metal3 [expr {$nb_buf_x - 0.5}] [expr {$t1 + 3.0}] [expr {$nb_buf_x + 0.5}] $height

    # BSOURCE
    lassign $bd_bsource t1 t2
    foreach k {0 2 4} {
        strip 2 3 [strip_x $bd_x $bdiode_ng $bdiode_l $k] [expr {$bd_y - 0.45 * $bd_finger - 0.05}] \
            [expr {$t2 - 0.1}]
    }
    box_rect metal3 [expr {$bd_strip0 - 0.1}] $t1 [expr {$bd_last + 0.1}] $t2
    foreach x $bdeg_xs {
        strip 2 3 $x [expr {$bdeg_y - 0.1}] [expr {$bdeg_y + 0.1}]
    }
    box_rect metal3 $bd_last $t1 [expr {[lindex $bdeg_xs 1] + 0.1}] [expr {$bdeg_y + 0.15}]
    # strip metal of the 1u fingers grown to the metal2 minimum area
    foreach x $bdeg_xs {
        for {set k 0} {$k <= 2} {incr k} {
            set sx [strip_x $x 2 0.13 $k]
            box_rect metal2 [expr {$sx - 0.11}] [expr {$bdeg_y - 0.35}] [expr {$sx + 0.11}] \
                [expr {$bdeg_y + 0.35}]
        }
    }

    # VDD
    # The pair's track runs west to the vgr head and a metal4 riser from a
    # metal4 line under the drivers. The port riser at vdd_x starts on a rail
    # over the band inverters, and a riser at the degeneration device feeds
    # its bottom gate bars.
    lassign $vdd_track y1 y2
    set vdd_riser 62.8
    for {set k 0} {$k <= $pair_ng} {incr k 2} {
        set x [strip_x $pair_x $pair_ng $mirror_l $k]
        strip 2 3 $x [expr {$y1 + 0.1}] [expr {$south_strip_top - 0.1}]
        strip 2 3 $x [expr {$north_strip_bottom + 0.1}] [expr {$y2 - 0.1}]
    }
    box_rect metal3 [expr {$vdd_riser - 0.25}] $y1 [expr {$pair_last + 0.1}] $y2
    stack 2 3 [expr {$rppd_x - 0.38}] [expr {$vgr_low - 0.1}] [expr {$rppd_x + 0.38}] \
        [expr {$vgr_low + 0.1}]
    box_rect metal3 [expr {$rppd_x - 0.5}] [expr {$y2 - 0.5}] [expr {$vdd_riser + 0.25}] \
        [expr {$vgr_low + 0.25}]
    set pair_ring [ring_x $pair_x $pair_ng $mirror_l -1]
    stack 1 3 [expr {$pair_ring - 0.43}] [expr {$pair_y - 1.0}] [expr {$pair_ring - 0.13}] \
        [expr {$pair_y + 1.0}]
    box_rect metal1 [expr {$pair_ring - 0.48}] [expr {$pair_y - 1.05}] [expr {$pair_ring + 0.08}] \
        [expr {$pair_y + 1.05}]

    # drivers: inner sources on metal3, end sources and rings on metal1
    set vdd_south {5.0 6.0}
    lassign $vdd_south s1 s2
    for {set k 0} {$k <= $ensp_ng} {incr k 2} {
        strip 2 3 [strip_x $ensp_x $ensp_ng 0.13 $k] [expr {$s1 + 0.1}] [expr {$s2 - 0.1}]
    }
    foreach k {0 2} {
        strip 2 3 [strip_x $enbp_x $enbp_ng 0.13 $k] [expr {$s1 + 0.1}] [expr {$s2 - 0.1}]
    }
    set south_via [expr {$enbp_x + 0.7}]
    box_rect metal3 [expr {[strip_x $ensp_x $ensp_ng 0.13 0] - 0.1}] $s1 [expr {$south_via + 0.25}] $s2
    stack 3 4 [expr {$south_via - 0.2}] [expr {$s1 + 0.1}] [expr {$south_via + 0.2}] [expr {$s2 - 0.1}]
    box_rect metal4 [expr {$south_via - 0.25}] $s1 [expr {$vdd_riser + 0.25}] $s2
    box_rect metal4 [expr {$vdd_riser - 0.25}] $s1 [expr {$vdd_riser + 0.25}] $y2
    stack 3 4 [expr {$vdd_riser - 0.2}] [expr {$y1 + 0.1}] [expr {$vdd_riser + 0.2}] [expr {$y2 - 0.1}]
    box_rect metal1 [ring_x $ensp_x $ensp_ng 0.13 1] [expr {$ensp_y - 0.5}] \
        [ring_x $enbp_x $enbp_ng 0.13 -1] [expr {$ensp_y + 0.5}]

    foreach {name type w ng x} $drivers {
        lassign $driver($name) x y driver_finger ng
        foreach side {-1 1} {
            to_ring [strip_x $x $ng 0.13 [expr {$side > 0 ? $ng : 0}]] $side \
                [expr {$y - $driver_finger / 2.0 + 0.5}] [expr {$y + $driver_finger / 2.0 - 0.5}]
        }
    }

    # band inverters: a rail over them
    set rail {14.65 15.7}
    box_rect metal3 [expr {$vdd_x - 0.5}] [lindex $rail 0] [expr {$invb_x + 1.0}] [lindex $rail 1]
    foreach x [list [expr {$inv_x - 0.51}] [expr {$inv_x + 0.51}]] {
        strip 2 3 $x [expr {$swp_y - 2.1}] [expr {$swp_y + 2.1}]
        box_rect metal3 [expr {$x - 0.1}] [expr {$swp_y + 2.1}] [expr {$x + 0.1}] [lindex $rail 0]
    }
    set ring [ring_y $swp_y 3.55]
    stack 1 3 [expr {$inv_x - 1.1}] [expr {$ring + 0.06}] [expr {$inv_x - 0.8}] [expr {$ring + 0.36}]
    box_rect metal1 [expr {$inv_x - 1.15}] [expr {$ring - 0.08}] [expr {$inv_x - 0.75}] \
        [expr {$ring + 0.41}]
    set swbp_s [expr {$invb_x + 0.255}]
    strip 2 3 $swbp_s [expr {$swbp_y - 0.3}] [expr {$swbp_y + 0.1}]
    set ring [ring_y $swbp_y 1.55]
    stack 1 3 [expr {$invb_x + 0.5}] [expr {$ring + 0.06}] [expr {$invb_x + 0.8}] [expr {$ring + 0.36}]
    box_rect metal1 [expr {$invb_x + 0.45}] [expr {$ring - 0.08}] [expr {$invb_x + 0.85}] \
        [expr {$ring + 0.41}]
    box_rect metal3 [expr {$swbp_s - 0.1}] [expr {$swbp_y - 0.35}] [expr {$invb_x + 0.85}] \
        [lindex $rail 0]

    # port riser
    box_rect metal4 [expr {$vdd_x - 0.25}] [lindex $rail 0] [expr {$vdd_x + 0.25}] [expr {$height - 0.2}]
    foreach track [list $rail $vdd_track] {
        stack 3 4 [expr {$vdd_x - 0.2}] [expr {[lindex $track 0] + 0.1}] [expr {$vdd_x + 0.2}] \
            [expr {[lindex $track 1] - 0.1}]
    }
    stack 3 4 [expr {$vdd_x - 0.2}] [expr {$north + 0.1}] [expr {$vdd_x + 0.2}] [expr {$height - 0.3}]
    box_rect metal3 [expr {$vdd_x - 0.5}] $north [expr {$vdd_x + 0.5}] $height

    # degeneration gates: the bottom bars, joined on metal2
    set bdeg_bar [expr {$bdeg_y - [gate_y $bdeg_finger]}]
    set bdeg_riser [lindex $bdeg_xs 0]
    box_rect metal2 [expr {[lindex $bdeg_xs 0] + 0.4}] [expr {$bdeg_bar - 0.1}] \
        [expr {[lindex $bdeg_xs 1] - 0.4}] [expr {$bdeg_bar + 0.1}]
    stack 2 3 [expr {$bdeg_riser - 0.3}] [expr {$bdeg_bar - 0.1}] [expr {$bdeg_riser + 0.3}] \
        [expr {$bdeg_bar + 0.1}] 0.05 0
    box_rect metal3 [expr {$bdeg_riser - 0.35}] [expr {$bdeg_bar - 0.85}] \
        [expr {$bdeg_riser + 0.35}] [expr {$bdeg_bar + 0.15}]
    stack 3 4 [expr {$bdeg_riser - 0.2}] [expr {$bdeg_bar - 0.75}] [expr {$bdeg_riser + 0.2}] \
        [expr {$bdeg_bar - 0.35}]
    box_rect metal4 [expr {$bdeg_riser - 0.25}] $y1 [expr {$bdeg_riser + 0.25}] \
        [expr {$bdeg_bar - 0.3}]
    stack 3 4 [expr {$bdeg_riser - 0.2}] [expr {$y1 + 0.1}] [expr {$bdeg_riser + 0.2}] \
        [expr {$y2 - 0.1}]

    # VG
    # The top plate leaves on TopMetal1 for a TopVia1 stack over the resistor
    # head, at the corner of the MIM. The strap is the TopMetal1 minimum
    # width. A metal4 riser crosses the band to the port.
    stack 2 3 [expr {$rppd_x - 0.38}] [expr {$vgr_high - 0.1}] [expr {$rppd_x + 0.38}] \
        [expr {$vgr_high + 0.1}]
    set via [list [expr {$rppd_x - 0.73}] [expr {$vgr_high + 1.6}] [expr {$rppd_x + 0.73}] \
        [expr {$vgr_high + 2.22}]]
    lassign $via via_x1 via_y1 via_x2 via_y2
    box_rect metal3 [expr {$rppd_x - 0.4}] [expr {$vgr_high - 0.15}] [expr {$rppd_x + 0.4}] $via_y1
    stack 3 5 {*}$via
    box_rect metal5 [expr {$via_x1 - 0.1}] [expr {$via_y1 - 0.1}] [expr {$via_x2 + 0.1}] \
        [expr {$via_y2 + 0.1}]
    box_rect via5 {*}$via
    box_rect metal6 [expr {$mim_x + $plate - 3.0}] [expr {$via_y1 - 0.51}] [expr {$via_x2 + 0.51}] \
        [expr {$via_y2 + 0.51}]
    box_rect metal4 [expr {$rppd_x - 0.3}] $via_y1 [expr {$rppd_x + 0.3}] [expr {$height - 0.2}]
    stack 3 4 [expr {$rppd_x - 0.2}] [expr {$north + 0.1}] [expr {$rppd_x + 0.2}] [expr {$height - 0.3}]
    box_rect metal3 $via_x1 $north $via_x2 $height

    # SW
    set swn_d [expr {$inv_x - 0.255}]
    set swn_s [expr {$inv_x + 0.255}]
    lassign $sw_jog jog1 jog2
    strip 2 3 $swn_d [expr {$swn_y - 1.6}] [expr {$swn_y + 1.6}]
    strip 2 3 $inv_x [expr {$swp_y - 2.1}] [expr {$swp_y + 2.1}]
    box_rect metal3 [expr {$swn_d - 0.1}] [expr {$swn_y + 1.6}] [expr {$swn_d + 0.1}] $jog2
    box_rect metal3 [expr {$swn_d - 0.1}] $jog1 [expr {$invb_x + 0.1}] $jog2
    box_rect metal3 [expr {$inv_x - 0.1}] $jog1 [expr {$inv_x + 0.1}] [expr {$swp_y - 2.1}]

    # XSWBN's gate up on metal1, then metal2 to XSWBP's bottom pad
    set swbn_gate [expr {$swbn_y + [gate_y $swbn_w]}]
    box_rect metal1 [expr {$invb_x - 0.13}] [expr {$swbn_gate - 0.08}] [expr {$invb_x + 0.13}] \
        [expr {$swbn_y + 1.85}]
    stack 1 2 [expr {$invb_x - 0.1}] [expr {$swbn_y + 1.5}] [expr {$invb_x + 0.1}] \
        [expr {$swbn_y + 1.8}] 0.03 0.05
    box_rect metal2 [expr {$invb_x - 0.1}] [expr {$swbn_y + 1.45}] [expr {$invb_x + 0.1}] \
        [expr {$swbp_y - [gate_y $swbp_w]}]
    stack 2 3 [expr {$invb_x - 0.1}] [expr {$jog1 + 0.1}] [expr {$invb_x + 0.1}] [expr {$jog2 - 0.1}] 0 0.05

    # down on metal4 to the south port
    stack 3 4 [expr {$sw_x - 0.2}] [expr {$jog1 + 0.05}] [expr {$sw_x + 0.2}] [expr {$jog2 - 0.05}] 0 0
    box_rect metal4 [expr {$sw_x - 0.2}] 0.2 [expr {$sw_x + 0.2}] $jog2
    stack 3 4 [expr {$sw_x - 0.2}] 0.3 [expr {$sw_x + 0.2}] 0.7 0.05 0.05
    box_rect metal3 [expr {$sw_x - 0.5}] 0 [expr {$sw_x + 0.5}] 1.0

    # SWB
    # both drains on metal4, which runs on down and east to the south port
    strip 2 4 $swb_x [expr {$swbn_y - 0.15}] [expr {$swbn_y + 0.15}]
    box_rect metal3 [expr {$swb_x - 0.1}] [expr {$swbn_y - 0.6}] [expr {$swb_x + 0.1}] \
        [expr {$swbn_y + 0.2}]
    strip 2 4 $swb_x [expr {$swbp_y - 0.3}] [expr {$swbp_y + 0.1}]
    box_rect metal3 [expr {$swb_x - 0.1}] [expr {$swbp_y - 0.35}] [expr {$swb_x + 0.1}] \
        [expr {$swbp_y + 0.4}]
    box_rect metal4 [expr {$swb_x - 0.2}] 0.2 [expr {$swb_x + 0.2}] [expr {$swbp_y + 0.15}]
    box_rect metal4 [expr {$swb_x - 0.2}] 0.2 [expr {$swb_port_x + 0.25}] 0.8
    stack 3 4 [expr {$swb_port_x - 0.2}] 0.3 [expr {$swb_port_x + 0.2}] 0.7 0.05 0.05
    box_rect metal3 [expr {$swb_port_x - 0.5}] 0 [expr {$swb_port_x + 0.5}] 1.0

    # SPARE PADS
    # Gate pads and strips that carry no wire are grown to the metal minimum areas
    box_rect metal2 [expr {$invb_x - 0.1}] [expr {$swbp_y + [gate_y $swbp_w]}] \
        [expr {$invb_x + 0.1}] [expr {$swbp_y + 1.4}]
    foreach x [list $swb_x [expr {$invb_x + 0.255}]] {
        box_rect metal2 [expr {$x - 0.1}] [expr {$swbn_y - 0.6}] [expr {$x + 0.1}] \
            [expr {$swbn_y + 0.6}]
    }
    box_rect metal1 [expr {$invb_x - 0.4}] [expr {$swbn_y - 0.55}] [expr {$invb_x + 0.4}] \
        [expr {$swbn_y - 0.39}]

    # BAND
    box_rect metal2 [expr {$inv_x - 0.1}] 0.8 [expr {$inv_x + 0.1}] [expr {$swn_y - [gate_y $swn_w]}]
    box_rect metal2 [expr {$band_x - 0.3}] 0.8 [expr {$inv_x + 0.1}] 1.1
    stack 2 3 [expr {$band_x - 0.2}] 0.75 [expr {$band_x + 0.2}] 1.15
    box_rect metal3 [expr {$band_x - 0.5}] 0 [expr {$band_x + 0.5}] 1.2
    box_rect metal2 [expr {$inv_x - 0.25}] [expr {$swn_y + 2.1}] [expr {$inv_x + 0.25}] \
        [expr {$swp_y - [gate_y [expr {$swp_w / $swp_ng}]] + 0.145}]

    # VSS
    # Sources of the small devices meet their rings on metal1, and every ring
    # meets the substrate ring on metal1, or the ring next to it.
    foreach {x side y1 y2} [list \
            [expr {$diode_x + $half_strip}] 1 [expr {$ref_y - 3.0}] [expr {$ref_y + 3.0}] \
            [expr {$sink_x + $half_strip}] 1 [expr {$ref_y - 3.0}] [expr {$ref_y + 3.0}] \
            $swn_s 1 [expr {$swn_y - 1.0}] [expr {$swn_y + 1.0}] \
            [expr {$invb_x + 0.255}] 1 [expr {$swbn_y - 0.15}] [expr {$swbn_y + 0.15}]] {
        to_ring $x $side $y1 $y2
    }
    foreach x $bdeg_xs {
        foreach side {-1 1} {
            to_ring [strip_x $x 2 0.13 [expr {$side > 0 ? 2 : 0}]] $side \
                [expr {$bdeg_y - 0.3}] [expr {$bdeg_y + 0.3}]
        }
    }
    foreach {x y} [list \
            $rppd_x [ring_y $filter_y -11.45] \
            $en_x [expr {$enable_bottom + 0.46}] \
            [lindex $driver(XENSN) 0] [expr {$enable_bottom + 0.46}] \
            [expr {$dc_x - 3.0}] [expr {$dc_y - $dc_half - 0.51}] \
            [expr {$db_x - 5.0}] [ring_y $db_y [expr {-$db_finger / 2.0 - 1.05}]] \
            [expr {$diode_x + 0.6}] [ring_y $ref_y -5.85] \
            [expr {$inv_x - 0.6}] [ring_y $swn_y -3.05] \
            $invb_x [ring_y $swbn_y -1.3]] {
        box_rect metal1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$y + 0.04}]
    }
    box_rect metal1 [expr {$rppd_x + 0.45}] [expr {[ring_y $filter_y 11.45] - 0.04}] \
        [expr {$rppd_x + 0.85}] [expr {[ring_y $vgr_y -5.2] + 0.04}]
    set bd_ring_top [ring_y $bd_y [expr {$bd_finger / 2.0 + 1.05}]]
    box_rect metal1 [expr {$bd_x - 0.2}] [expr {$bd_ring_top - 0.04}] [expr {$bd_x + 0.2}] \
        [expr {$height - 0.3}]
    box_rect metal1 [expr {$bd_last + 0.43}] [expr {$bdeg_y - 0.3}] [expr {$bdeg_x - 1.96}] \
        [expr {$bdeg_y + 0.3}]
    box_rect metal1 [expr {$bdeg_x + 1.96}] [expr {$bdeg_y - 0.3}] [expr {$width - 0.3}] \
        [expr {$bdeg_y + 0.3}]

    stack 1 3 [expr {$vss_x - 1.4}] 0.15 [expr {$vss_x + 1.4}] 0.45
    box_rect metal3 [expr {$vss_x - 1.5}] 0 [expr {$vss_x + 1.5}] 1.0

    # PINS
    set pins [list \
        [list iref metal3 [expr {$iref_x - 0.5}] 0 [expr {$iref_x + 0.5}] 1.0] \
        [list band metal3 [expr {$band_x - 0.5}] 0 [expr {$band_x + 0.5}] 1.0] \
        [list en metal3 [expr {$en_x - 0.5}] 0 [expr {$en_x + 0.5}] 1.0] \
        [list en_sw metal3 [expr {$en_sw_x - 0.5}] 0 [expr {$en_sw_x + 0.5}] 1.0] \
        [list nb_core metal3 [expr {$nb_core_port_x - 0.5}] $north [expr {$nb_core_port_x + 0.5}] $height] \
        [list nb_buf metal3 [expr {$nb_buf_x - 0.5}] $north [expr {$nb_buf_x + 0.5}] $height] \
        [list vg metal3 $via_x1 $north $via_x2 $height] \
        [list sw metal3 [expr {$sw_x - 0.5}] 0 [expr {$sw_x + 0.5}] 1.0] \
        [list swb metal3 [expr {$swb_port_x - 0.5}] 0 [expr {$swb_port_x + 0.5}] 1.0] \
        [list vdd metal3 [expr {$vdd_x - 0.5}] $north [expr {$vdd_x + 0.5}] $height] \
        [list vss metal3 [expr {$vss_x - 1.5}] 0 [expr {$vss_x + 1.5}] 1.0]]
    set pins [lmap pin $pins {
        lmap value $pin {expr {[string is double $value] ? [snap $value] : $value}}
    }]
    ports $pins

    select top cell
    set bbox [box values]
    select clear
    box values 0 0 0 0
    return $bbox
}

set bbox [tobquad_bias::draw]
puts "tobquad_bias: bounding box $bbox um"
save tobquad_bias
gds write tobquad_bias.gds
quit -noprompt

source [file join [file dirname [file normalize [info script]]] gencell.tcl]
namespace eval tobquad_bias {
    namespace import ::gencell::*
}

# SIZES
# as in the schematic; every finger drawn is one finger there
set tobquad_bias::diode_w 9.6
set tobquad_bias::diode_l 2
set tobquad_bias::mirror_w 80
set tobquad_bias::mirror_l 2
set tobquad_bias::mirror_ng 4
set tobquad_bias::bdiode_w 20
set tobquad_bias::bdiode_l 0.8
set tobquad_bias::bswitch_w 1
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

# Generator geometry: strip pitch l + 0.38 um, gate contact rows w/2 + 0.22 um
# from the device centre, and guard ring metal1 0.16 um wide, 0.38 um inside
# the cell box.
proc tobquad_bias::pitch {l} {
    expr {$l + 0.38}
}

proc tobquad_bias::gate_y {w} {
    expr {$w / 2.0 + 0.22}
}

# guard ring metal1 centre line, on the side given by the sign of half_height
proc tobquad_bias::ring_y {centre half_height} {
    expr {$centre + $half_height + ($half_height < 0 ? 0.46 : -0.46)}
}

proc tobquad_bias::draw {} {
    variable diode_w
    variable diode_l
    variable mirror_w
    variable mirror_l
    variable mirror_ng
    variable bdiode_w
    variable bdiode_l
    variable bswitch_w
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
    # The MIM is placed to the west with the two rppd beside it. The PMOS pair
    # stands over the two NMOS references, the buffer diode and its switch to
    # the east of it, and the band inverters in the south-east corner under
    # it. Bias ports leave at the north edge; iref, band and the supplies at
    # the south edge.
    set width 71.0
    set height 41.3
    set mim_x 20.45
    set mim_y 20.55
    set rppd_x 41.3
    set vgr_y 33.5
    set filter_y 13.25
    set pair_x 54.51
    set pair_y 28.65
    set ref_y 7.45
    set diode_x 47.0
    set sink_x 52.0
    set buf_x 67.76
    set bswitch_y 13.0
    set inv_x 57.0
    set invb_x 61.5
    set swn_y 5.0
    set swp_y 12.5
    set swbn_y 5.0
    set swbp_y 10.0

    # route columns and port centres
    set vss_x 6.5
    set nb_core_x 43.4
    set iref_x 43.5
    set band_x 55.5
    set sw_x 59.0
    set nb_buf_x 64.5
    set vdd_x 65.6
    set north [expr {$height - 1.0}]

    # SUBSTRATE RING
    foreach {x1 y1 x2 y2} [list 0 0 $width 0.6  0 [expr {$height - 0.6}] $width $height \
            0 0 0.6 $height  [expr {$width - 0.6}] 0 $width $height] {
        box_rect psubdiff $x1 $y1 $x2 $y2
        box_rect metal1 $x1 $y1 $x2 $y2
        box_rect psubdiffcont [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] \
            [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }

    # CORE REFERENCE
    # The diode and the sink are one mirror pair, side by side in the same
    # orientation with their drains to the west. The gates sit at DC.
    set diode [device sg13_lv_nmos w $diode_w l $diode_l nf 1 guard 1]
    place XDIODE $diode $diode_x $ref_y
    place XSINK $diode $sink_x $ref_y
    set half_strip [expr {[pitch $diode_l] / 2.0}]
    set ref_low [expr {$ref_y - $diode_w / 2.0 + 0.25}]
    set ref_high [expr {$ref_y + $diode_w / 2.0 - 0.25}]
    set ref_gate [expr {$ref_y + [gate_y $diode_w]}]

    # FILTER AND GATE BIAS RESISTORS
    set filter [device rppd w 0.5 l $filter_l bar 0]
    place XFILTER $filter $rppd_x $filter_y
    set vgr [device rppd w 1 l $vgr_l bar 0]
    place XVGR $vgr $rppd_x $vgr_y
    set filter_low [expr {$filter_y - $filter_l / 2.0 - 0.28}]
    set filter_high [expr {$filter_y + $filter_l / 2.0 + 0.28}]
    set vgr_low [expr {$vgr_y - $vgr_l / 2.0 - 0.28}]
    set vgr_high [expr {$vgr_y + $vgr_l / 2.0 + 0.28}]

    # PMOS MIRROR
    # XPDIODE and XPMIRROR share one row of eight 20u fingers in one NWell,
    # gates at DC. Strips 1 and 7 are the diode's drains and strips 3 and 5
    # the mirror's (ABBA), and the even strips are sources. The generator's
    # gate bars join all fingers, since both gates are pfeed.
    set finger [expr {$mirror_w / $mirror_ng}]
    set pair_nf [expr {2 * $mirror_ng}]
    set pair [device sg13_lv_pmos w $finger l $mirror_l nf $pair_nf guard 1 conn_gates 1 \
        viasrc 90 viadrn 90]
    place XPAIR $pair $pair_x $pair_y
    set pair_pitch [pitch $mirror_l]
    set strip0 [expr {$pair_x - $pair_nf / 2.0 * $pair_pitch}]

    # Metal3 tracks across the pair: pfeed low, vdd in the middle, nb_buf high
    set pfeed_track [list [expr {$pair_y - $finger / 2.0 - 0.415}] [expr {$pair_y - 5.5}]]
    set vdd_track [list [expr {$pair_y - 3.5}] [expr {$pair_y + 3.5}]]
    set nb_buf_track [list [expr {$pair_y + 5.5}] [expr {$pair_y + 8.9}]]

    # BUFFER DIODE AND REPLICA SWITCH
    # one 20u finger, its gate at DC
    place XBDIODE [device sg13_lv_nmos w $bdiode_w l $bdiode_l nf 1 guard 1] $buf_x $pair_y
    place XBSWITCH [device sg13_lv_nmos w $bswitch_w l 0.13 nf 1 guard 1] $buf_x $bswitch_y
    set buf_d [expr {$buf_x - [pitch $bdiode_l] / 2.0}]
    set buf_s [expr {$buf_x + [pitch $bdiode_l] / 2.0}]
    set bswitch_d [expr {$buf_x - 0.255}]
    set bswitch_s [expr {$buf_x + 0.255}]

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
    set sw_jog [list 7.2 7.6]

    # GATE CAPACITOR
    # 36.5 um is over the generator's 30 um limit, which is its own, not a rule
    place XVGC [device cap_cmim w $vgc_side l $vgc_side wmax 40 lmax 40] $mim_x $mim_y
    set plate [expr {$vgc_side / 2.0 + 0.6}]

    # IREF
    set diode_d [expr {$diode_x - $half_strip}]
    strip 2 3 $diode_d $ref_low $ref_high
    box_rect metal2 [expr {$diode_d - 0.1}] [expr {$ref_high - 0.2}] [expr {$diode_x - 0.5}] \
        [expr {$ref_gate + 0.145}]
    stack 2 3 [expr {$rppd_x - 0.13}] [expr {$filter_low - 0.2}] [expr {$rppd_x + 0.13}] \
        [expr {$filter_low + 0.2}]
    box_rect metal3 [expr {$rppd_x - 0.4}] [expr {$filter_low - 0.4}] [expr {$diode_d + 0.1}] \
        [expr {$filter_low + 0.4}]
    box_rect metal3 [expr {$iref_x - 0.5}] 0 [expr {$iref_x + 0.5}] [expr {$filter_low + 0.4}]

    # NB_CORE
    # on metal4 from the filter head to the sink gate and to the north port
    stack 2 4 [expr {$rppd_x - 0.13}] [expr {$filter_high - 0.2}] [expr {$rppd_x + 0.13}] \
        [expr {$filter_high + 0.2}]
    box_rect metal4 [expr {$rppd_x - 0.2}] [expr {$filter_high - 0.3}] [expr {$nb_core_x + 0.3}] \
        [expr {$filter_high + 0.3}]
    box_rect metal4 [expr {$nb_core_x - 0.3}] 14.7 [expr {$nb_core_x + 0.3}] $height
    box_rect metal4 [expr {$nb_core_x - 0.3}] 14.7 [expr {$sink_x + 0.3}] 15.3
    stack 2 4 [expr {$sink_x - 0.7}] [expr {$ref_gate - 0.1}] [expr {$sink_x + 0.7}] \
        [expr {$ref_gate + 0.1}]
    box_rect metal4 [expr {$sink_x - 0.3}] [expr {$ref_gate - 0.15}] [expr {$sink_x + 0.3}] 15.3
    stack 3 4 [expr {$nb_core_x - 0.25}] $north [expr {$nb_core_x + 0.25}] [expr {$height - 0.3}]
    box_rect metal3 [expr {$nb_core_x - 0.5}] [expr {$north - 0.05}] [expr {$nb_core_x + 0.5}] $height

    # PFEED
    set sink_d [expr {$sink_x - $half_strip}]
    strip 2 3 $sink_d $ref_low $ref_high
    box_rect metal3 [expr {$sink_d - 0.1}] $ref_high [expr {$sink_d + 0.1}] [expr {$ref_high + 1.0}]
    box_rect metal3 [expr {$sink_d - 0.3}] [expr {$ref_high + 0.9}] [expr {$sink_d + 0.3}] \
        [lindex $pfeed_track 0]
    box_rect metal3 [expr {$strip0 + 0.5}] [lindex $pfeed_track 0] \
        [expr {$strip0 + 7 * $pair_pitch + 0.4}] [lindex $pfeed_track 1]
    foreach k {1 7} {
        strip 2 3 [expr {$strip0 + $k * $pair_pitch}] [expr {[lindex $pfeed_track 0] + 1.5}] \
            [expr {[lindex $pfeed_track 1] - 0.1}]
    }
    set bar_y [expr {$pair_y - [gate_y $finger]}]
    stack 2 3 [expr {$strip0 + 0.6}] [expr {$bar_y - 0.1}] [expr {$strip0 + 1.8}] \
        [expr {$bar_y + 0.1}] 0.05 0

    # NB_BUF
    foreach x [list [expr {$strip0 + 3 * $pair_pitch}] [expr {$strip0 + 5 * $pair_pitch}] $buf_d] {
        strip 2 3 $x [expr {[lindex $nb_buf_track 0] + 0.1}] [expr {[lindex $nb_buf_track 1] - 0.1}]
    }
    box_rect metal3 [expr {$strip0 + 3 * $pair_pitch - 0.1}] [lindex $nb_buf_track 0] \
        [expr {$buf_d + 0.1}] [lindex $nb_buf_track 1]
    set buf_gate [expr {$pair_y + [gate_y $bdiode_w]}]
    box_rect metal2 [expr {$buf_d - 0.1}] [expr {$buf_gate - 0.4}] [expr {$buf_x - 0.16}] \
        [expr {$buf_gate + 0.145}]
    box_rect metal3 [expr {$nb_buf_x - 0.5}] [lindex $nb_buf_track 0] [expr {$nb_buf_x + 0.5}] $height

    # BSOURCE
    # on metal4 from the diode's source down to the switch drain
    stack 2 4 [expr {$buf_s - 0.1}] [expr {$pair_y - 9.6}] [expr {$buf_s + 0.1}] \
        [expr {$pair_y - 8.1}] 0 0.05
    box_rect metal4 [expr {$buf_s - 0.1}] 15.8 [expr {$buf_s + 0.1}] [expr {$pair_y - 8.1}]
    box_rect metal4 [expr {$bswitch_d - 0.1}] 15.8 [expr {$buf_s + 0.1}] 16.2
    strip 2 4 $bswitch_d [expr {$bswitch_y - 0.3}] $bswitch_y
    box_rect metal3 [expr {$bswitch_d - 0.1}] [expr {$bswitch_y - 0.7}] [expr {$bswitch_d + 0.1}] \
        $bswitch_y
    box_rect metal4 [expr {$bswitch_d - 0.1}] [expr {$bswitch_y - 0.35}] [expr {$bswitch_d + 0.1}] 16.2

    # VDD
    # The pair's track, a rail over the inverters and the switch gate all
    # land on one metal4 column down to the south port.
    foreach k {0 2 4 6 8} {
        strip 2 3 [expr {$strip0 + $k * $pair_pitch}] [expr {[lindex $vdd_track 0] + 0.1}] \
            [expr {[lindex $vdd_track 1] - 0.1}]
    }
    box_rect metal3 [expr {$rppd_x - 0.5}] [lindex $vdd_track 0] [expr {$vdd_x + 0.3}] \
        [lindex $vdd_track 1]
    stack 2 3 [expr {$rppd_x - 0.38}] [expr {$vgr_low - 0.1}] [expr {$rppd_x + 0.38}] \
        [expr {$vgr_low + 0.1}]
    set pair_ring [expr {$strip0 - 0.51}]
    stack 1 3 [expr {$pair_ring - 0.43}] [expr {$pair_y - 1.0}] [expr {$pair_ring - 0.13}] \
        [expr {$pair_y + 1.0}]
    box_rect metal1 [expr {$pair_ring - 0.48}] [expr {$pair_y - 1.05}] [expr {$pair_ring + 0.08}] \
        [expr {$pair_y + 1.05}]

    set rail [list 15.55 16.6]
    box_rect metal3 [expr {$inv_x - 1.5}] [lindex $rail 0] [expr {$vdd_x + 0.3}] [lindex $rail 1]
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

    # switch gate: its bottom pad out on metal2 to a via west of the ring
    set tap_y [expr {$bswitch_y - 2.35}]
    box_rect metal2 [expr {$buf_x - 0.1}] [expr {$tap_y - 0.2}] [expr {$buf_x + 0.1}] \
        [expr {$bswitch_y - [gate_y $bswitch_w]}]
    box_rect metal2 [expr {$buf_x - 1.51}] [expr {$tap_y - 0.2}] [expr {$buf_x + 0.1}] \
        [expr {$tap_y + 0.2}]
    stack 2 3 [expr {$buf_x - 1.46}] [expr {$tap_y - 0.15}] [expr {$buf_x - 1.16}] \
        [expr {$tap_y + 0.15}]
    box_rect metal3 [expr {$vdd_x - 0.3}] [expr {$tap_y - 0.2}] [expr {$buf_x - 1.11}] \
        [expr {$tap_y + 0.2}]

    box_rect metal4 [expr {$vdd_x - 0.3}] 0 [expr {$vdd_x + 0.3}] [lindex $vdd_track 1]
    foreach {y1 y2} [list {*}$vdd_track {*}$rail [expr {$tap_y - 0.2}] [expr {$tap_y + 0.2}] 0.3 1.0] {
        stack 3 4 [expr {$vdd_x - 0.25}] $y1 [expr {$vdd_x + 0.25}] $y2
    }
    box_rect metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] 1.05

    # VG
    # The top plate leaves on TopMetal1 for a TopVia1 stack over the resistor
    # head. The TopMetal1 cover keeps 0.6 um round the MIM (MIM.e).
    stack 2 3 [expr {$rppd_x - 0.38}] [expr {$vgr_high - 0.1}] [expr {$rppd_x + 0.38}] \
        [expr {$vgr_high + 0.1}]
    set via [list [expr {$rppd_x - 0.73}] 39.3 [expr {$rppd_x + 0.73}] 39.92]
    lassign $via via_x1 via_y1 via_x2 via_y2
    box_rect metal3 [expr {$rppd_x - 0.4}] [expr {$vgr_high - 0.15}] [expr {$rppd_x + 0.4}] $via_y1
    stack 3 5 {*}$via
    box_rect metal5 [expr {$via_x1 - 0.1}] [expr {$via_y1 - 0.1}] [expr {$via_x2 + 0.1}] \
        [expr {$via_y2 + 0.1}]
    box_rect via5 {*}$via
    box_rect metal6 [expr {$mim_x - $plate}] [expr {$mim_y - $plate}] [expr {$mim_x + $plate}] \
        [expr {$mim_y + $plate}]
    box_rect metal6 [expr {$mim_x + $plate - 3.0}] [expr {$via_y1 - 0.51}] [expr {$via_x2 + 0.51}] \
        [expr {$via_y2 + 0.51}]
    box_rect metal3 [expr {$via_x1 - 0.05}] [expr {$via_y1 - 0.05}] [expr {$via_x2 + 0.05}] $height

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

    stack 3 4 [expr {$sw_x - 0.2}] [expr {$jog1 + 0.05}] [expr {$sw_x + 0.2}] [expr {$jog2 - 0.05}] 0 0
    box_rect metal4 [expr {$sw_x - 0.2}] $jog1 [expr {$sw_x + 0.2}] $height
    stack 3 4 [expr {$sw_x - 0.2}] $north [expr {$sw_x + 0.2}] [expr {$height - 0.3}] 0.2 0.05
    box_rect metal3 [expr {$sw_x - 0.5}] [expr {$north - 0.05}] [expr {$sw_x + 0.5}] $height

    # SWB
    # both drains on metal4, which runs on to the north port
    set swb_x [expr {$invb_x - 0.255}]
    strip 2 4 $swb_x [expr {$swbn_y - 0.15}] [expr {$swbn_y + 0.15}]
    box_rect metal3 [expr {$swb_x - 0.1}] [expr {$swbn_y - 0.6}] [expr {$swb_x + 0.1}] \
        [expr {$swbn_y + 0.2}]
    strip 2 4 $swb_x [expr {$swbp_y - 0.3}] [expr {$swbp_y + 0.1}]
    box_rect metal3 [expr {$swb_x - 0.1}] [expr {$swbp_y - 0.35}] [expr {$swb_x + 0.1}] \
        [expr {$swbp_y + 0.4}]
    box_rect metal4 [expr {$swb_x - 0.1}] [expr {$swbn_y - 0.2}] [expr {$swb_x + 0.1}] $height
    box_rect metal4 [expr {$swb_x - 0.1}] 12.0 [expr {$swb_x + 0.3}] $height
    stack 3 4 [expr {$swb_x - 0.05}] $north [expr {$swb_x + 0.25}] [expr {$height - 0.3}]
    box_rect metal3 [expr {$swb_x - 0.4}] [expr {$north - 0.05}] [expr {$swb_x + 0.6}] $height

    # SPARE PADS
    # Gate pads and strips that carry no wire are grown to the metal minimum areas
    box_rect metal2 [expr {$buf_x - 0.1}] [expr {$bswitch_y + [gate_y $bswitch_w]}] \
        [expr {$buf_x + 0.1}] [expr {$bswitch_y + 1.4}]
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
    # Sources reach the ring on metal3 and guard rings on metal1. The MIM's
    # bottom plate comes down through a metal5 tab.
    foreach {x y1 y2} [list [expr {$diode_x + $half_strip}] $ref_low $ref_high \
            [expr {$sink_x + $half_strip}] $ref_low $ref_high \
            $swn_s [expr {$swn_y - 1.6}] [expr {$swn_y + 1.6}] \
            [expr {$invb_x + 0.255}] [expr {$swbn_y - 0.15}] [expr {$swbn_y + 0.15}] \
            $bswitch_s [expr {$bswitch_y - 0.3}] $bswitch_y] {
        strip 2 3 $x $y1 $y2
        box_rect metal3 [expr {$x - 0.1}] 0.1 [expr {$x + 0.1}] $y2
        stack 1 3 [expr {$x - 0.2}] 0.15 [expr {$x + 0.2}] 0.45
    }
    foreach {x y} [list $rppd_x [ring_y $filter_y -11.45] \
            $diode_x [ring_y $ref_y -5.85] \
            $sink_x [ring_y $ref_y -5.85] \
            [expr {$inv_x - 0.6}] [ring_y $swn_y -3.05] \
            $invb_x [ring_y $swbn_y -1.3] \
            [expr {$buf_x - 0.6}] [ring_y $bswitch_y -1.55]] {
        box_rect metal1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] [expr {$y + 0.04}]
    }
    box_rect metal1 [expr {$rppd_x - 1.2}] [expr {[ring_y $filter_y 11.45] - 0.14}] \
        [expr {$rppd_x - 0.7}] [expr {[ring_y $vgr_y -5.2] + 0.14}]
    box_rect metal1 [expr {$buf_x - 0.8}] [expr {[ring_y $bswitch_y 1.55] - 0.04}] \
        [expr {$buf_x - 0.4}] [expr {[ring_y $pair_y -11.05] + 0.04}]

    box_rect metal5 [expr {$vss_x - 1.5}] 0.1 [expr {$vss_x + 1.5}] [expr {$mim_y - $plate + 0.5}]
    stack 1 5 [expr {$vss_x - 1.4}] 0.15 [expr {$vss_x + 1.4}] 0.45
    box_rect metal3 [expr {$vss_x - 1.5}] 0 [expr {$vss_x + 1.5}] 1.0

    # PINS
    set pins [list \
        [list iref metal3 [expr {$iref_x - 0.5}] 0 [expr {$iref_x + 0.5}] 1.0] \
        [list band metal3 [expr {$band_x - 0.5}] 0 [expr {$band_x + 0.5}] 1.0] \
        [list nb_core metal3 [expr {$nb_core_x - 0.5}] $north [expr {$nb_core_x + 0.5}] $height] \
        [list nb_buf metal3 [expr {$nb_buf_x - 0.5}] $north [expr {$nb_buf_x + 0.5}] $height] \
        [list vg metal3 $via_x1 $north $via_x2 $height] \
        [list sw metal3 [expr {$sw_x - 0.5}] $north [expr {$sw_x + 0.5}] $height] \
        [list swb metal3 [expr {$swb_x - 0.4}] $north [expr {$swb_x + 0.6}] $height] \
        [list vdd metal3 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] 1.0] \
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

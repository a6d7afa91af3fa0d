source [file join [file dirname [file normalize [info script]]] gencell.tcl]
namespace eval tobquad_buf {
    namespace import ::gencell::*
}

# SIZES
# as in the schematic, drawn one finger a schematic finger
set tobquad_buf::pair_w 6
set tobquad_buf::pair_l 0.13
set tobquad_buf::pair_ng 4
set tobquad_buf::load_w 1.5
set tobquad_buf::load_l 31
set tobquad_buf::tail_w 20
set tobquad_buf::tail_l 0.8
set tobquad_buf::tail_ng 20
set tobquad_buf::en_w 20
set tobquad_buf::en_l 0.13
set tobquad_buf::en_ng 8
set tobquad_buf::deg_w 8
set tobquad_buf::deg_l 0.13
set tobquad_buf::deg_ng 2

proc tobquad_buf::snap {value} {
    expr {round($value * 1000) / 1000.0}
}

proc tobquad_buf::fill {layer x1 y1 x2 y2} {
    rect $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# a cut area with each metal around it grown by 0.05
proc tobquad_buf::stack {low high x1 y1 x2 y2} {
    set cuts {- via1 via2 via3 via4}
    set metals {- metal1 metal2 metal3 metal4 metal5}
    for {set level $low} {$level <= $high} {incr level} {
        fill [lindex $metals $level] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] \
            [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    for {set level $low} {$level < $high} {incr level} {
        fill [lindex $cuts $level] $x1 $y1 $x2 $y2
    }
}

proc tobquad_buf::draw {} {
    variable pair_w
    variable pair_l
    variable pair_ng
    variable load_w
    variable load_l
    variable tail_w
    variable tail_l
    variable tail_ng
    variable en_w
    variable en_l
    variable en_ng
    variable deg_w
    variable deg_l
    variable deg_ng

    load tobquad_buf
    box values -1000 -1000 1000 1000
    select area
    delete
    erase *
    erase labels
    box values 0 0 0 0

    # FLOORPLAN
    # The tail row sits on the x axis. Above it the pair row lies on the axis
    # y = pair_y, with the p half (inp, outn, XLOADP) above the axis and the n
    # half below, and the two loads run west from the pair along that axis.
    set pitch [expr {$pair_l + 0.38}]
    set pair_x 13.5
    set pair_y 15.77
    set tail_pitch [expr {$tail_l + 0.38}]
    set load_half [expr {$load_l / 2.0 + 0.53}]
    set load_x [expr {$pair_x - 3.24 - 0.6 - $load_half}]
    set load_dy 2.0
    set head [expr {$load_l / 2.0 + 0.175}]
    set south -12.77
    set east [expr {$pair_x + 4.74}]
    set west [expr {$load_x - $head - 1.1}]

    # INPUT PAIR
    # One diffusion of ten fingers: dummy, XINP x2, XINN x4, XINP x2, dummy,
    # so every drain strip is shared by two fingers of one device. Adjacent
    # gates of the two devices sit 0.51 um apart, too close for contact pads on
    # both, so XINP is contacted at the top only and XINN and the dummies at
    # the bottom only. That keeps each device near the 30 ohm of the schematic.
    # The XINN cell carries the substrate ring for the whole row.
    set pair_a [device sg13_lv_nmos w $pair_w l $pair_l nf 2 guard 0 conn_gates 0 topc 1 botc 0]
    set pair_b [device sg13_lv_nmos w $pair_w l $pair_l nf $pair_ng guard 1 conn_gates 0 \
        topc 0 botc 1 set_x_to_guard 1.89 set_y_to_guard 0.45]
    set pair_dummy [device sg13_lv_nmos w $pair_w l $pair_l nf 1 guard 0 topc 0 botc 1]
    set strips {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend strips [expr {$pair_x + ($k - 5) * $pitch}]
    }
    set gate_offset [expr {$pitch / 2.0}]
    place XINP_west $pair_a [snap [lindex $strips 2]] [snap [expr {$pair_y + 0.095}]]
    place XINP_east $pair_a [snap [lindex $strips 8]] [snap [expr {$pair_y + 0.095}]]
    place XINN $pair_b [snap $pair_x] [snap [expr {$pair_y - 0.095}]]
    place XDP_west $pair_dummy [snap [expr {[lindex $strips 0] + $gate_offset}]] \
        [snap [expr {$pair_y - 0.095}]]
    place XDP_east $pair_dummy [snap [expr {[lindex $strips 9] + $gate_offset}]] \
        [snap [expr {$pair_y - 0.095}]]

    # Metal3 tracks across the strips: outn above the axis, tail on it, outp below
    set track(outn) [list [expr {$pair_y + 1.25}] [expr {$pair_y + 2.75}]]
    set track(tail) [list [expr {$pair_y - 0.6}] [expr {$pair_y + 0.6}]]
    set track(outp) [list [expr {$pair_y - 2.75}] [expr {$pair_y - 1.25}]]
    set strip_nets {tail tail outn tail outp tail outp tail outn tail tail}
    foreach x $strips net $strip_nets {
        lassign $track($net) y1 y2
        fill via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
    lassign $track(tail) y1 y2
    fill metal3 [expr {[lindex $strips 0] - 0.1}] $y1 [expr {[lindex $strips 10] + 0.1}] $y2

    # gate bars: XINP on top, XINN below
    set pad_top [list [expr {$pair_y + 3.075}] [expr {$pair_y + 3.365}]]
    set pad_bottom [list [expr {$pair_y - 3.365}] [expr {$pair_y - 3.075}]]
    foreach k {2 8} {
        set x [lindex $strips $k]
        lassign $pad_top y1 y2
        fill metal1 [expr {$x - 0.47}] [expr {$y1 + 0.04}] [expr {$x + 0.47}] [expr {$y2 - 0.04}]
        fill metal2 [expr {$x - 0.355}] $y1 [expr {$x + 0.355}] $y2
        fill via2 [expr {$x - 0.3}] [expr {$y1 + 0.045}] [expr {$x + 0.3}] [expr {$y2 - 0.045}]
    }
    lassign $pad_bottom y1 y2
    fill metal1 [expr {$pair_x - 1.49}] [expr {$y1 + 0.04}] [expr {$pair_x + 1.49}] [expr {$y2 - 0.04}]
    fill metal2 [expr {$pair_x - 1.375}] $y1 [expr {$pair_x + 1.375}] $y2
    fill via2 [expr {$pair_x - 1.3}] [expr {$y1 + 0.045}] [expr {$pair_x + 1.3}] [expr {$y2 - 0.045}]

    # Each dummy gate joins the two tail strips beside it
    foreach k {0 9} {
        set x1 [lindex $strips $k]
        set x2 [lindex $strips [expr {$k + 1}]]
        fill metal1 [expr {$x1 - 0.13}] [expr {$pair_y - 3.325}] [expr {$x2 + 0.13}] [expr {$pair_y - 2.85}]
        fill metal2 [expr {$x1 - 0.1}] [expr {$pair_y - 3.365}] [expr {$x2 + 0.1}] [expr {$pair_y - 2.8}]
    }

    # inp and inn: metal3 bars west out of the ring, up to metal5
    set stack_x1 [expr {$pair_x - 4.2}]
    set stack_x2 [expr {$pair_x - 3.4}]
    lassign $pad_top y1 y2
    fill metal3 $stack_x1 $y1 [expr {[lindex $strips 8] + 0.355}] $y2
    stack 3 5 [expr {$stack_x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$stack_x2 - 0.05}] [expr {$y1 + 0.75}]
    set inp_y [list $y1 [expr {$y1 + 0.8}]]
    lassign $pad_bottom y1 y2
    fill metal3 $stack_x1 $y1 [expr {$pair_x + 1.375}] $y2
    stack 3 5 [expr {$stack_x1 + 0.05}] [expr {$y2 - 0.75}] [expr {$stack_x2 - 0.05}] [expr {$y2 - 0.05}]
    set inn_y [list [expr {$y2 - 0.8}] $y2]
    fill metal5 $west [lindex $inp_y 0] $stack_x2 [lindex $inp_y 1]
    fill metal5 $west [lindex $inn_y 0] $stack_x2 [lindex $inn_y 1]

    # LOADS
    # Side by side along the axis, each centred on its own output track so
    # that the head meets the track directly. The vdd heads are at the west.
    set load [device rsil w $load_w l $load_l guard 0 bar 0]
    foreach name {XLOADP XLOADN} sign {1 -1} net {outn outp} {
        set y [expr {$pair_y + $sign * $load_dy}]
        getcell $load 90 child 0 0 parent [snap $load_x] [snap $y]
        identify $name
        foreach end {-1 1} {
            set x [expr {$load_x + $end * $head}]
            fill metal2 [expr {$x - 0.2}] [expr {$y - 0.68}] [expr {$x + 0.2}] [expr {$y + 0.68}]
            fill via2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.6}]
        }
        lassign $track($net) y1 y2
        fill metal3 [expr {$load_x + $head - 0.3}] $y1 $east $y2
    }

    # OUTPUT PORTS
    # metal3 tracks lifted to metal5 at the east edge
    foreach net {outn outp} {
        lassign $track($net) y1 y2
        stack 3 5 [expr {$east - 1.1}] [expr {$y1 + 0.05}] [expr {$east - 0.05}] [expr {$y2 - 0.05}]
    }

    # TAIL
    # Twenty 20u fingers and a dummy at each end in one row. XEN stands at the
    # east end of the row, under the pair, and XDEG at the west end, both in
    # the ring of the array. The generator draws that ring symmetric about the
    # row, so the row sits a little west to keep the ring inside the east edge.
    set tail_x -0.4
    set count [expr {$tail_ng + 2}]
    set tail_strip0 [expr {$tail_x - $count / 2.0 * $tail_pitch}]
    set tail_last [expr {$tail_strip0 + $count * $tail_pitch}]
    set en_pitch [expr {$en_l + 0.38}]
    set en_strip0 [expr {$tail_last + 0.57}]
    set en_x [expr {$en_strip0 + $en_ng / 2.0 * $en_pitch}]
    set en_last [expr {$en_strip0 + $en_ng * $en_pitch}]
    set ring_x [expr {$en_last + 0.55 - $tail_x}]
    set deg_x [expr {$tail_strip0 - 1.41}]

    set ring_y 10.59
    set tail [device sg13_lv_nmos w $tail_w l $tail_l nf $count guard 1 conn_gates 0 \
        viasrc 95 viadrn 95 set_x_to_guard [snap [expr {$ring_x - $count / 2.0 * $tail_pitch - 0.15}]] \
        set_y_to_guard [snap [expr {$ring_y - $tail_w / 2.0 - 0.37}]]]
    place XTAIL $tail [snap $tail_x] 0

    # Tail strips: the odd ones and both end strips on tail_low, the even ones
    # (drains) on mid. The mid track runs on east over XEN.
    set track(mid) {6.5 8.5}
    set track(tail_low) {-8.5 -2.0}
    for {set j 0} {$j <= $count} {incr j} {
        set x [expr {$tail_strip0 + $j * $tail_pitch}]
        if {$j % 2 == 1 || $j == 0 || $j == $count} {
            lassign $track(tail_low) y1 y2
        } else {
            lassign $track(mid) y1 y2
        }
        fill via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }

    # Tail gate bars on metal2, contacted at both ends; nb_buf leaves from the bottom one
    set gate_x1 [expr {$tail_strip0 + 1.5 * $tail_pitch - 0.29}]
    set gate_x2 [expr {2 * $tail_x - $gate_x1}]
    foreach sign {1 -1} {
        fill metal2 $gate_x1 [expr {$sign * 10.075}] $gate_x2 [expr {$sign * 10.365}]
    }
    fill via2 [expr {$tail_x - 0.4}] -10.32 [expr {$tail_x + 0.4}] -10.12
    fill metal3 [expr {$tail_x - 0.5}] $south [expr {$tail_x + 0.5}] -10.075

    # Tail dummy gates join their outer strips on metal1
    foreach sign {1 -1} {
        foreach x [list $tail_strip0 $tail_last] side {1 -1} {
            fill metal1 [expr {$x - 0.15}] [expr {$sign * 9.8}] [expr {$x + 0.15}] [expr {$sign * 10.325}]
            fill metal1 [expr {$x - $side * 0.15}] [expr {$sign * 10.115}] [expr {$x + $side * 0.93}] \
                [expr {$sign * 10.325}]
        }
    }

    # EN SWITCH
    # Eight 20u fingers in one row, as tall as the tail. The odd strips carry
    # tail, so the pair's common source sees four of the nine diffusion strips.
    # Tail comes in on a metal3 plate over the lower half of the row, and mid
    # leaves on a plate over the upper half that runs on west as the mid track.
    set switch [device sg13_lv_nmos w $en_w l $en_l nf $en_ng guard 0 conn_gates 1]
    place XEN $switch [snap $en_x] 0
    set track(en_tail) {-9.85 -0.3}
    set track(en_mid) {0.3 9.85}
    for {set k 0} {$k <= $en_ng} {incr k} {
        set x [expr {$en_strip0 + $k * $en_pitch}]
        lassign $track([expr {$k % 2 ? "en_tail" : "en_mid"}]) y1 y2
        fill via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
    foreach net {en_tail en_mid} {
        lassign $track($net) y1 y2
        fill metal3 [expr {$en_strip0 - 0.15}] $y1 [expr {$en_last + 0.15}] $y2
    }
    lassign $track(mid) y1 y2
    fill metal3 [expr {$tail_strip0 + 2 * $tail_pitch - 0.1}] $y1 [expr {$en_last + 0.15}] $y2
    lassign $track(tail_low) y1 y2
    fill metal3 [expr {$deg_x - 0.1}] $y1 [expr {$tail_last + 0.1}] $y2

    # tail: metal4 from the pair's track straight down onto the plate, kept
    # 0.29 um west of the outp port stack
    set x1 [expr {$pair_x - 1.0}]
    set x2 [expr {$east - 1.15 - 0.29}]
    lassign $track(en_tail) plate1 plate2
    lassign $track(tail) y1 y2
    fill metal4 $x1 $plate1 $x2 $y2
    fill metal4 [expr {$en_strip0 - 0.15}] $plate1 [expr {$en_last + 0.15}] $plate2
    fill via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [lindex $strips 10] [expr {$y2 - 0.1}]
    fill via3 [expr {$en_strip0 - 0.05}] [expr {$plate1 + 0.1}] [expr {$en_last + 0.05}] [expr {$plate2 - 0.1}]

    # en: the bottom gate bar down to the south edge
    fill metal2 [expr {$en_x - 0.2}] [expr {$south + 0.5}] [expr {$en_x + 0.2}] -10.295
    stack 2 3 [expr {$en_x - 0.45}] [expr {$south + 0.05}] [expr {$en_x + 0.45}] [expr {$south + 0.95}]

    # DEGENERATION
    # drain on the middle strip (tail_low), sources on vss, gate bars on metal2
    # joined to the vdd track at the west edge
    set degeneration [device sg13_lv_nmos w $deg_w l $deg_l nf $deg_ng guard 0 conn_gates 1]
    place XDEG $degeneration [snap $deg_x] 0
    fill via2 [expr {$deg_x - 0.1}] -3.5 [expr {$deg_x + 0.1}] [expr {[lindex $track(tail_low) 1] - 0.05}]
    foreach side {-1 1} {
        set x [expr {$deg_x + $side * 0.51}]
        fill via2 [expr {$x - 0.1}] -0.95 [expr {$x + 0.1}] 0.95
    }
    fill metal3 [expr {$deg_x - 0.61}] -1.0 [expr {$deg_x + 0.61}] 1.0
    fill metal1 [expr {$tail_x - $ring_x - 0.08}] -1.0 [expr {$deg_x - 0.51}] 1.0
    foreach sign {1 -1} {
        fill metal2 [expr {$deg_x - 0.355}] [expr {$sign * 4.075}] [expr {$deg_x + 0.355}] \
            [expr {$sign * 4.365}]
    }
    set vdd_x [expr {$load_x - $head}]
    fill metal2 [expr {$vdd_x - 0.6}] -4.365 $deg_x -4.075
    fill via2 [expr {$vdd_x - 0.5}] -4.32 [expr {$vdd_x + 0.5}] -4.12

    # SUBSTRATE
    # the pair ring joins the tail ring on metal1; vss leaves the tail ring below
    fill metal1 [expr {$pair_x + 1.6}] [expr {$ring_y - 0.08}] [expr {$pair_x + 2.6}] \
        [expr {$pair_y - 3.74}]
    set vss_x 8.0
    fill metal1 [expr {$vss_x - 0.5}] -11.85 [expr {$vss_x + 0.5}] [expr {-$ring_y + 0.08}]
    stack 1 3 [expr {$vss_x - 0.45}] -11.8 [expr {$vss_x + 0.45}] -11.1
    fill metal3 [expr {$vss_x - 0.5}] $south [expr {$vss_x + 0.5}] -11.1

    # vdd: both west heads to the south edge
    fill metal3 [expr {$vdd_x - 0.75}] $south [expr {$vdd_x + 0.75}] [expr {$pair_y + $load_dy + 0.68}]

    # PINS
    set pins [list \
        [list inp metal5 $west [lindex $inp_y 0] [expr {$west + 1.0}] [lindex $inp_y 1]] \
        [list inn metal5 $west [lindex $inn_y 0] [expr {$west + 1.0}] [lindex $inn_y 1]] \
        [list outp metal5 [expr {$east - 1.15}] [lindex $track(outp) 0] $east [lindex $track(outp) 1]] \
        [list outn metal5 [expr {$east - 1.15}] [lindex $track(outn) 0] $east [lindex $track(outn) 1]] \
        [list nb_buf metal3 [expr {$tail_x - 0.5}] $south [expr {$tail_x + 0.5}] [expr {$south + 1.0}]] \
        [list en metal3 [expr {$en_x - 0.5}] $south [expr {$en_x + 0.5}] [expr {$south + 1.0}]] \
        [list vdd metal3 [expr {$vdd_x - 0.75}] $south [expr {$vdd_x + 0.75}] [expr {$south + 1.0}]] \
        [list vss metal3 [expr {$vss_x - 0.5}] $south [expr {$vss_x + 0.5}] [expr {$south + 1.0}]]]
    set pins [lmap pin $pins {
        lmap value $pin {expr {[string is double $value] ? [snap $value] : $value}}
    }]
    ports $pins

    select top cell
    set bbox [box values]
    select clear
    box values 0 0 0 0
    save tobquad_buf
    return $bbox
}

set bbox [tobquad_buf::draw]
lassign $bbox x1 y1 x2 y2
puts "tobquad_buf: bounding box $bbox um, [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]]"
gds write tobquad_buf.gds
quit -noprompt

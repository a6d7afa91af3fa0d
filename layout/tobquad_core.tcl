set here [file dirname [file normalize [info script]]]
source [file join $here tobquad_tank.tcl]
source [file join $here tobquad_tails.tcl]

# Clear the cell in case a saved one was read back
set top tobquad_core
load $top
box values -1000 -1000 1000 1000
select area
delete
erase *
erase labels
box values 0 0 0 0

# DRAWING PROCEDURES
proc coord {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [coord [expr {min($x1,$x2)}]] [coord [expr {min($y1,$y2)}]] \
        [coord [expr {max($x1,$x2)}]] [coord [expr {max($y1,$y2)}]]
    paint $layer
}

# Each half is drawn in (u, y) with u the distance from the core's vertical
# axis, and x = side * u: side -1 is the I half, +1 the Q half.
proc half_rect {layer u1 y1 u2 y2} {
    global side
    rect $layer [expr {$side*$u1}] $y1 [expr {$side*$u2}] $y2
}

proc place {cell name u y} {
    global side
    set x [coord [expr {$side*$u}]]
    if {$side > 0} {
        getcell $cell h child 0 0 parent $x [coord $y]
    } else {
        getcell $cell child 0 0 parent $x [coord $y]
    }
    identify $name
}

# Stacked vias from metal level low to level high over one cut area. Metal
# is grown round each cut for the enclosure rules: 0.05 on the thin levels,
# 0.42 of TopMetal1 round TopVia1, 0.5 of both top metals round TopVia2.
proc half_via {low high u1 y1 u2 y2} {
    set cuts {- via1 via2 via3 via4 via5 via6}
    set metals {- m1 m2 m3 m4 m5 m6 m7}
    for {set level $low} {$level < $high} {incr level} {
        foreach m [list $level [expr {$level+1}]] {
            set grow 0.05
            if {$m >= 6} { set grow 0.5 }
            if {$level == 5 && $m == 5} { set grow 0.1 }
            half_rect [lindex $metals $m] [expr {$u1-$grow}] [expr {$y1-$grow}] \
                [expr {$u2+$grow}] [expr {$y2+$grow}]
        }
    }
    for {set level $low} {$level < $high} {incr level} {
        half_rect [lindex $cuts $level] $u1 $y1 $u2 $y2
    }
}

proc half_port {name layer u1 y1 u2 y2} {
    half_rect $layer $u1 $y1 $u2 $y2
    label $name c $layer
    port make
}

proc half_label {name layer u1 y1 u2 y2} {
    half_rect $layer $u1 $y1 $u2 $y2
    label $name c $layer
}

# DEVICES
# Pair segments: 12 um fingers contacted and strapped at both ends give 3.4 ohm
# of gate poly per device, far below the 90 ohm of its gate capacitance at 5 GHz.
set segment [magic::gencell_makecell sg13g2::sg13_lv_nmos w 12 l 0.13 nf 4 guard 1]
# End dummies keep the 12 um fingers of their neighbours, every terminal on vss
set dummy [magic::gencell_makecell sg13g2::sg13_lv_nmos w 12 l 0.13 nf 2 guard 1]
# S2 phase network: one 1 pF MIM across the sources, one rsil square at each end
set phase_cap [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8]
set phase_res [magic::gencell_makecell sg13g2::rsil w 4 l 4 guard 0 bar 0]
load $top

# PAIR ROW
# Segments of nf 4 and w 12 sit at 3.06 um so that neighbours share one guard
# ring; the end dummies (nf 2) sit 2.55 um from their neighbour.
set pitch 3.06
set dummy_step 2.55
set dummy_half 1.17
set band_source {3.135 5.665}
set band_drain {0.2 2.735}
set gate_strap {7.0 9.0}

proc band {name sign} {
    global band_$name
    set b [set band_$name]
    if {$sign > 0} { return $b }
    return [list [expr {-[lindex $b 1]}] [expr {-[lindex $b 0]}]]
}

# Gate bars over the per-finger contacts (metal1 and metal2), lifted to metal4
proc gate_bar {u sign} {
    half_rect m1 [expr {$u-0.98}] [expr {$sign*6.115}] [expr {$u+0.98}] [expr {$sign*6.325}]
    half_rect m2 [expr {$u-0.865}] [expr {$sign*6.075}] [expr {$u+0.865}] [expr {$sign*6.365}]
    half_rect m3 [expr {$u-0.865}] [expr {$sign*6.075}] [expr {$u+0.865}] [expr {$sign*6.365}]
    half_rect via2 [expr {$u-0.8}] [expr {$sign*6.12}] [expr {$u+0.8}] [expr {$sign*6.32}]
    half_rect via3 [expr {$u-0.8}] [expr {$sign*6.12}] [expr {$u+0.8}] [expr {$sign*6.32}]
}

# Inner dummy, eight segments alternating n and p from the axis outward, outer
# dummy. Sources take the outer and middle columns, drains the two inner ones,
# which keeps the drain junction on the tank small. Returns the segment centres.
proc pair_row {tag u_inner} {
    global segment dummy pitch dummy_step dummy_half gate_strap
    set u [expr {$u_inner + $dummy_half}]
    set centres [list $u]
    set kinds {d}
    set u [expr {$u + $dummy_step}]
    foreach kind {n p n p n p n p} {
        lappend centres $u
        lappend kinds $kind
        set u [expr {$u + $pitch}]
    }
    lappend centres [expr {$u - $pitch + $dummy_step}]
    lappend kinds d

    set index 0
    foreach u $centres kind $kinds {
        if {$kind == "d"} {
            place $dummy ${tag}_dummy$index $u 0
            # every dummy terminal to the ring on metal1
            foreach sign {1 -1} {
                half_rect m1 [expr {$u-1.10}] [expr {$sign*5.6}] [expr {$u+1.10}] [expr {$sign*6.67}]
                half_rect m2 [expr {$u-0.355}] [expr {$sign*6.075}] [expr {$u+0.355}] [expr {$sign*6.365}]
            }
        } else {
            place $segment ${tag}_$kind$index $u 0
            set sign [expr {$kind == "p" ? 1 : -1}]
            set source [band source $sign]
            set drain [band drain $sign]
            foreach column {-1.02 0 1.02} {
                half_rect via2 [expr {$u+$column-0.1}] [expr {[lindex $source 0]+0.05}] \
                    [expr {$u+$column+0.1}] [expr {[lindex $source 1]-0.05}]
            }
            foreach column {-0.51 0.51} {
                half_rect via2 [expr {$u+$column-0.1}] [expr {[lindex $drain 0]+0.05}] \
                    [expr {$u+$column+0.1}] [expr {[lindex $drain 1]-0.05}]
            }
            gate_bar $u 1
            gate_bar $u -1
            # Both bars of a segment meet on metal4, which runs on to its own
            # device's strap: p above the row, n below.
            set reach [lindex $gate_strap 0]
            if {$sign > 0} {
                half_rect m4 [expr {$u-0.865}] -6.365 [expr {$u+0.865}] $reach
            } else {
                half_rect m4 [expr {$u-0.865}] [expr {-$reach}] [expr {$u+0.865}] 6.365
            }
        }
        incr index
    }
    return $centres
}

# HALF
# From the axis outward: phase MIM, S2 resistors, pair row, drain stacks, tank.
# Everything is centred on y = 0 with the p side above.
set u_cap 14.5
set cap_half 13.5
set u_res 33.5
set u_row 37.0
set res_y 8.0

# TopMetal2 pads where the port wires start, filled in per half
array set pad {}

proc draw_half {tag d x} {
    global u_cap cap_half u_res u_row res_y gate_strap phase_cap phase_res pad

    set centres [pair_row $tag $u_row]
    set u_first [lindex $centres 1]
    set u_last [lindex $centres end-1]
    set u_inner $u_row
    set u_outer [expr {[lindex $centres end] + 1.17}]
    set u_gate [expr {($u_inner + $u_outer) / 2.0}]

    place $phase_cap ${tag}_phase_cap $u_cap 0
    place $phase_res ${tag}_phase_res_p $u_res $res_y
    place $phase_res ${tag}_phase_res_n $u_res [expr {-$res_y}]

    foreach sign {1 -1} p_or_n {p n} {
        set source [band source $sign]
        set drain [band drain $sign]
        set s0 [lindex $source 0]; set s1 [lindex $source 1]
        set d0 [lindex $drain 0]; set d1 [lindex $drain 1]

        # source band from the MIM to the last segment, and up under the
        # inner head of this side's S2 resistor
        half_rect m3 [expr {$u_cap+$cap_half+1.0}] $s0 [expr {$u_last+1.3}] $s1
        half_rect m3 [expr {$u_res-1.93}] $s0 [expr {$u_res+1.93}] [expr {$sign*5.945}]
        half_rect via2 [expr {$u_res-1.8}] [expr {$sign*5.70}] [expr {$u_res+1.8}] [expr {$sign*5.90}]

        # drain band from the first segment out beside the row, lifted to TopMetal1
        set y_stack [expr {$sign > 0 ? 2.0 : -3.9}]
        half_rect m3 [expr {$u_first-1.3}] $d0 [expr {$u_outer+2.8}] $d1
        half_rect m3 [expr {$u_outer+0.6}] $d0 [expr {$u_outer+2.8}] [expr {$sign*3.95}]
        half_via 3 6 [expr {$u_outer+0.8}] $y_stack [expr {$u_outer+2.6}] [expr {$y_stack+1.9}]
        tank_wire [lindex $d [expr {$sign > 0 ? 0 : 1}]] metal3 [expr {$u_outer+2.8-$u_first+1.3}]

        # gate strap on metal4 along the row, lifted to TopMetal2 at its middle
        set g0 [expr {$sign*[lindex $gate_strap 0]}]
        set g1 [expr {$sign*[lindex $gate_strap 1]}]
        half_rect m4 $u_inner $g0 $u_outer $g1
        set y_stack [expr {$sign > 0 ? 7.05 : -8.95}]
        half_via 4 7 [expr {$u_gate-0.95}] $y_stack [expr {$u_gate+0.95}] [expr {$y_stack+1.9}]
        set pad(${tag}_g_$p_or_n) [list [expr {$u_gate-1.45}] [expr {$y_stack-0.5}] \
            [expr {$u_gate+1.45}] [expr {$y_stack+2.4}]]

        # S2 end: outer head of the resistor lifted to TopMetal2
        set h0 [expr {$sign*10.055}]; set h1 [expr {$sign*12.5}]
        half_rect m3 [expr {$u_res-1.93}] $h0 [expr {$u_res+1.93}] $h1
        half_rect via2 [expr {$u_res-1.8}] [expr {$sign*10.1}] [expr {$u_res+1.8}] [expr {$sign*10.3}]
        set y_stack [expr {$sign > 0 ? 10.5 : -12.4}]
        half_via 3 7 [expr {$u_res-0.95}] $y_stack [expr {$u_res+0.95}] [expr {$y_stack+1.9}]
        set pad(${tag}_s_$p_or_n) [list [expr {$u_res-1.45}] [expr {$y_stack-0.5}] \
            [expr {$u_res+1.45}] [expr {$y_stack+2.4}]]
    }

    # pair sources to the phase MIM: p to the top plate on TopMetal1, n to the
    # bottom plate on Metal5
    set u_stack [expr {$u_cap+$cap_half+1.6}]
    half_via 3 6 $u_stack 3.635 [expr {$u_stack+1.0}] 5.165
    half_rect m6 [expr {$u_cap+12.0}] 3.135 [expr {$u_stack+1.5}] 5.665
    half_via 3 5 $u_stack -5.165 [expr {$u_stack+1.0}] -3.635
    half_rect m5 [expr {$u_cap+13.0}] -5.665 [expr {$u_stack+1.5}] -3.135
    half_label [lindex $x 0] m3 [expr {$u_stack+2.0}] 3.135 [expr {$u_stack+2.5}] 5.665
    half_label [lindex $x 1] m3 [expr {$u_stack+2.0}] -5.665 [expr {$u_stack+2.5}] -3.135

    return [list $u_inner $u_outer]
}

# SUBCELL PINS
proc pin {pins name} {
    foreach entry $pins {
        if {[lindex $entry 0] == $name} { return [lrange $entry 1 end] }
    }
    error "no pin $name"
}

# A rectangle of the tank, in half coordinates: the tank is placed with its
# east edge, which carries d_p and d_n, facing the pair at u = u_tank.
proc tank_rect {x1 y1 x2 y2} {
    global tank_origin
    return [list [expr {$tank_origin-$x2}] $y1 [expr {$tank_origin-$x1}] $y2]
}

proc level {layer} {
    regexp {([0-9])$} $layer -> n
    return $n
}

# FLOORPLAN
lassign $tobquad_tank_bbox tank_x1 tank_y1 tank_x2 tank_y2
set u_tank 70.2
set tank_origin [expr {$u_tank + $tank_x2}]
set u_edge [expr {$u_tank + $tank_x2 - $tank_x1 + 1.0}]

lassign $tobquad_tails_bbox tails_x1 tails_y1 tails_x2 tails_y2
set tails_top [expr {-$cap_half - 2.0}]
set tails_dx [expr {-($tails_x1 + $tails_x2) / 2.0}]
set tails_dy [expr {$tails_top - $tails_y2}]
set cells_bottom [expr {min($tank_y1, $tails_y1 + $tails_dy)}]

# Control buses on metal2 under both tanks and the tails, one per net
set bus_nets {vss vtune sw swb}
set bus_width 1.0
set bus_pitch 2.0
array set bus_y {}
set y [expr {$cells_bottom - 2.0}]
foreach net $bus_nets {
    set bus_y($net) [list [expr {$y - $bus_width}] $y]
    set y [expr {$y - $bus_pitch}]
}
set y_bottom [expr {$y - 1.0}]

# Length of drawn wire on each tank node, printed at the end
array set tank_wires {}
proc tank_wire {net layer length} {
    global tank_wires
    lappend tank_wires($net) $layer [format %.2f $length]
}

# HALVES
set halves {
    -1 I {di_p di_n} {gi_p gi_n} {si_p si_n} {xsi_p xsi_n}
     1 Q {dq_p dq_n} {gq_p gq_n} {sq_p sq_n} {xsq_p xsq_n}
}
foreach {side tag d g s x} $halves {
    lassign [draw_half $tag $d $x] u_inner u_outer
    place tobquad_tank ${tag}_tank $tank_origin 0

    foreach sign {1 -1} p_or_n {p n} net $d {
        # drain stack on TopMetal1 up to the tank pin, then TopMetal2 to the edge
        lassign [pin $tobquad_tank_pins d_$p_or_n] layer px1 py1 px2 py2
        lassign [tank_rect $px1 $py1 $px2 $py2] pu1 py1 pu2 py2
        set far [expr {$sign > 0 ? $py2 : $py1}]
        half_rect m6 [expr {$u_outer+0.25}] [expr {$sign*1.5}] [expr {$u_outer+3.15}] $far
        half_rect m6 [expr {$u_outer+0.25}] $py1 $pu2 $py2
        set y_via [expr {$sign > 0 ? 12.2 : -14.1}]
        half_via 6 7 [expr {$u_outer+0.75}] $y_via [expr {$u_outer+2.65}] [expr {$y_via+1.9}]
        set pad(${tag}_d_$p_or_n) [list [expr {$u_outer+0.25}] [expr {$y_via-0.5}] \
            [expr {$u_outer+3.15}] [expr {$y_via+2.4}]]
        tank_wire $net metal6 [expr {abs($far)-1.5 + $pu2-$u_outer-0.25}]
    }
}

# RF PORTS
# Drains, gates and S2 ends leave on TopMetal2 for the outer edge of their
# half, in lanes that mirror about y = 0. The drain lane runs over its own
# node's TopMetal1 in the tank.
set lane(d) {11.7 14.6}
set lane(g) {17.1 20.0}
set lane(s) {22.5 25.4}
foreach {side tag d g s x} $halves {
    foreach sign {1 -1} index {0 1} p_or_n {p n} {
        foreach kind {d g s} nets [list $d $g $s] {
            set net [lindex $nets $index]
            lassign $pad(${tag}_${kind}_$p_or_n) u1 y1 u2 y2
            set l1 [expr {$sign*[lindex $lane($kind) 0]}]
            set l2 [expr {$sign*[lindex $lane($kind) 1]}]
            half_rect m7 $u1 [expr {$sign > 0 ? $y1 : $y2}] $u2 $l2
            half_rect m7 $u1 $l1 $u_edge $l2
            half_port $net m7 [expr {$u_edge-2.0}] $l1 $u_edge $l2
            if {$kind == "d"} { tank_wire $net metal7 [expr {$u_edge-$u1}] }
        }
    }
}

# CONTROL BUSES
set bus_u [expr {$u_edge - 0.5}]
foreach net $bus_nets {
    lassign $bus_y($net) b1 b2
    rect m2 [expr {-$bus_u}] $b1 $bus_u $b2
}

# Metal3 drop from a pin to its bus, with vias at the pin where it lies on
# metal1 or metal2. Where the drop carries on to the bottom edge it becomes the port.
proc drop {net layer u1 y1 u2 y2 {port 0}} {
    global bus_y y_bottom
    lassign $bus_y($net) b1 b2
    set end [expr {$port ? $y_bottom : $b1}]
    half_rect m3 $u1 $end $u2 $y2
    set uc [expr {($u1+$u2)/2.0}]
    if {[level $layer] < 3} {
        half_via [level $layer] 3 [expr {$uc-0.2}] [expr {$y1+0.3}] [expr {$uc+0.2}] [expr {$y1+0.7}]
    }
    half_rect via2 [expr {$uc-0.2}] [expr {$b1+0.3}] [expr {$uc+0.2}] [expr {$b2-0.3}]
    if {$port} {
        half_port $net m3 $u1 $y_bottom $u2 [expr {$y_bottom+1.0}]
    }
}

foreach side {-1 1} {
    foreach net $bus_nets {
        lassign [pin $tobquad_tank_pins $net] layer px1 py1 px2 py2
        lassign [tank_rect $px1 $py1 $px2 $py2] u1 y1 u2 y2
        drop $net $layer $u1 $y1 $u2 $y2 [expr {$side < 0}]
    }
}

# SUBSTRATE
# Each pair row's rings reach the vss bus on metal2 from the outer dummy
foreach side {-1 1} {
    set u [expr {$u_row + $dummy_half + 2*$dummy_step + 7*$pitch}]
    half_rect m1 [expr {$u-1.0}] -7.2 [expr {$u+1.0}] -6.51
    half_rect via1 [expr {$u-0.8}] -7.15 [expr {$u+0.8}] -6.75
    half_rect m2 [expr {$u-0.85}] [lindex $bus_y(vss) 0] [expr {$u+0.85}] -6.7
}

# TAILS
# On the axis below the two phase MIMs. ti and tq leave on TopMetal2, en and
# nb_core on metal3, both to the bottom edge.
set side 1
getcell tobquad_tails child 0 0 parent [coord $tails_dx] [coord $tails_dy]
identify tails
proc tails_rect {name} {
    global tobquad_tails_pins tobquad_tails_nets tails_dx tails_dy
    lassign [pin [concat $tobquad_tails_pins $tobquad_tails_nets] $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1+$tails_dx}] [expr {$y1+$tails_dy}] \
        [expr {$x2+$tails_dx}] [expr {$y2+$tails_dy}]]
}
foreach net {ti tq} {
    lassign [tails_rect $net] layer x1 y1 x2 y2
    set xc [expr {($x1+$x2)/2.0}]
    set yc [expr {$y1-1.5}]
    rect m[level $layer] $x1 [expr {$yc-1.0}] $x2 $y2
    half_via [level $layer] 7 [expr {$xc-0.95}] [expr {$yc-0.95}] [expr {$xc+0.95}] [expr {$yc+0.95}]
    rect m7 [expr {$xc-1.45}] $y_bottom [expr {$xc+1.45}] [expr {$yc+1.45}]
    half_port $net m7 [expr {$xc-1.45}] $y_bottom [expr {$xc+1.45}] [expr {$y_bottom+2.0}]
}
# en leaves its pin westward on metal2, clear of the ti stack, before it drops
lassign [tails_rect en] layer x1 y1 x2 y2
rect m2 [expr {$x1-3.0}] [expr {$y1-1.0}] $x2 $y2
rect m3 [expr {$x1-3.0}] $y_bottom [expr {$x1-2.0}] [expr {$y1-0.2}]
rect via2 [expr {$x1-2.7}] [expr {$y1-0.8}] [expr {$x1-2.3}] [expr {$y1-0.4}]
half_port en m3 [expr {$x1-3.0}] $y_bottom [expr {$x1-2.0}] [expr {$y_bottom+1.0}]
lassign [tails_rect nb_core] layer x1 y1 x2 y2
rect m3 $x1 $y_bottom $x2 $y2
half_port nb_core m3 $x1 $y_bottom $x2 [expr {$y_bottom+1.0}]
lassign [tails_rect vss] layer x1 y1 x2 y2
drop vss $layer $x1 $y1 $x2 $y2

# Probed tail drains, named in the top cell
foreach net {xti xtq} {
    lassign [tails_rect $net] layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# OUTPUT
select top cell
puts "tobquad_core: bounding box [box values] um"
foreach net [lsort [array names tank_wires]] {
    puts "tobquad_core: wire on $net: $tank_wires($net)"
}
save $top
gds write $top.gds
quit -noprompt

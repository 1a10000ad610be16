# DRAWING PROCEDURES
# All coordinates in microns, rounded to the 5 nm grid

proc grid {v} { format %.3fum [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}
# a square of side s centred at x y
proc square {layer x y s} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# a wire of width w from x1 y1 to x2 y2 (horizontal or vertical), ends extended by w/2
proc wire {layer w x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} { set $v [expr {round([set $v] * 200.0) / 200.0}] }
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
# vias with their landing pads; n stacks from li (0) up to metal n
proc via {from to x y} {
    for {set k $from} {$k < $to} {incr k} {
        switch $k {
            0 { square li $x $y 0.25; square m1 $x $y 0.32; square mcon $x $y 0.17 }
            1 { square m1 $x $y 0.40; square m2 $x $y 0.40; square via1 $x $y 0.26 }
            2 { square m2 $x $y 0.48; square m3 $x $y 0.50; square via2 $x $y 0.28 }
            3 { square m3 $x $y 0.50; square m4 $x $y 0.50; square via3 $x $y 0.32 }
            4 { square m4 $x $y 2.0; square m5 $x $y 2.0; square via4 $x $y 1.18 }
        }
    }
}
# Device cells from the kit's generators, one definition for each parameter set
array set ::devdefs {}
proc device {name gen x y orient args} {
    set key "$gen $args"
    if {![info exists ::devdefs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$gen ${name}_gen {*}$args
        set ::devdefs($key) [instance list celldef]
        delete
    }
    box 0 0 0 0
    getcell $::devdefs($key) $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    return $name
}

# p-tap (vss) or n-tap (vdd) ring, centre line on the rectangle x1 y1 x2 y2
proc tap_ring {type x1 y1 x2 y2} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    set h 0.205
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $cont [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $cont [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
}

# LATCH AND OUTPUT INVERTERS
# NMOS sit in one row above the vss rail, PMOS in one row below the vdd
# rail. Source and drain strips run on metal1 (vertical), nets cross on
# metal2 tracks (horizontal) in the band between the rows. The right half
# is the mirror of the left about x = 12. The detectors sit beside the
# cross pair, so that latp and latn each cross the axis once, on tracks
# 1.1 um apart; clk_b runs above them over the PMOS row.

set ::latch_width 24.0
set ::latch_height 13.4

# Generator origins sit off the diffusion centre when one gate row is dropped
set ::latch_shift(n) 0.155
set ::latch_shift(p) 0.18

# ROW AND TRACK HEIGHTS
set ::latch_nmos_bottom 1.5     ;# NMOS diffusion bottoms
set ::latch_nmos_top 5.65       ;# tops of the cross and sense NMOS
set ::latch_pmos_top 11.2       ;# PMOS diffusion tops
set ::latch_tail_y 3.5
set ::latch_sense_y 5.3         ;# sense nodes, inner_n, inner_p
set ::latch_local_y 5.8         ;# t, spare
set ::latch_latp_y 6.35
set ::latch_latn_y 7.45
set ::latch_clkb_y 8.6
set ::latch_long_width 0.14     ;# clk_b, latp and latn tracks, the metal2 minimum

proc latch_mirror {side x} {
    if {$side eq "right"} { return [expr {$::latch_width - $x}] }
    return $x
}

# Place a single-row-contact transistor by its diffusion edge; heads is top or bottom
proc latch_fet {name kind x edge w l nf heads} {
    set half [expr {$w / 2.0}]
    set shift $::latch_shift($kind)
    if {$kind eq "n"} {
        set centre [expr {$edge + $half}]
    } else {
        set centre [expr {$edge - $half}]
    }
    if {$heads eq "top"} {
        set y [expr {$centre + $shift}]
        set rows {topc 1 botc 0}
    } else {
        set y [expr {$centre - $shift}]
        set rows {topc 0 botc 1}
    }
    device $name sky130_fd_pr__${kind}fet_01v8 $x $y 0 \
        w $w l $l nf $nf m 1 guard 0 {*}$rows
}

proc latch_run {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Strip brought out sideways by dx, then run vertically to yend
proc latch_leg {x edge yend dx} {
    set column [expr {$x + $dx}]
    if {$yend > $edge} {
        set jog [expr {$edge - 0.35}]
    } else {
        set jog [expr {$edge + 0.35}]
    }
    rect m1 [expr {min($x, $column) - 0.115}] $edge [expr {max($x, $column) + 0.115}] $jog
    latch_run $column $edge $yend
}

# Pads are only 0.26 across a strip so that the neighbouring strip keeps
# 0.14 um; the extra 0.03 of enclosure goes along the strip.
proc latch_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc latch_track {y x1 x2} {
    wire m2 0.26 $x1 $y $x2 $y
}

# Tap ring on the centre lines of a box
proc latch_ring {contact diffusion x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::guard_ring_draw $contact $diffusion
}

# ONE HALF
proc latch_half {side} {
    set nb $::latch_nmos_bottom
    set nt $::latch_nmos_top
    set pt $::latch_pmos_top
    set vss_y 0.4
    set vdd_y [expr {$::latch_height - 0.4}]
    if {$side eq "left"} {
        set s 1.0
        set names {XMBN XMDTN XMKT XMNN XMIN XMBP XMDT XMRN XMPN XMRIN}
        set own_y $::latch_latn_y
        set other_y $::latch_latp_y
    } else {
        set s -1.0
        set names {XMSN XMDSN XMKS XMNP XMIP XMSP XMDS XMRP XMPP XMRIP}
        set own_y $::latch_latp_y
        set other_y $::latch_latn_y
    }
    lassign $names buffer_n sense_n keeper cross_n input buffer_p sense_p reset cross_p reset_inner
    set out 0.4
    set in -0.4

    # Output inverter, NMOS
    latch_fet $buffer_n n [latch_mirror $side 1.7] $nb 3 0.15 1 top
    latch_fet $keeper n [latch_mirror $side 3.6] $nb 0.42 1 1 top
    latch_fet $sense_n n [latch_mirror $side 5.8] [expr {$nt - 0.42}] 0.42 0.15 1 top

    # Output inverter, PMOS
    latch_fet $buffer_p p [latch_mirror $side 1.7] $pt 1.5 0.15 1 bottom
    latch_fet $sense_p p [latch_mirror $side 5.8] $pt 3 0.15 1 bottom

    # Latch
    latch_fet $cross_n n [latch_mirror $side 8.0] [expr {$nt - 2}] 2 0.15 1 top
    latch_fet $input n [latch_mirror $side 10.0] 1.95 4 0.3 2 bottom
    latch_fet $reset p [latch_mirror $side 6.9] $pt 1 0.15 1 bottom
    latch_fet $cross_p p [latch_mirror $side 8.0] $pt 3 0.15 1 bottom
    latch_fet $reset_inner p [latch_mirror $side 9.38] $pt 0.5 0.15 1 bottom

    # Supply strips
    foreach x {1.48 2.955} {
        latch_run [latch_mirror $side $x] $vss_y $nb
    }
    latch_run [latch_mirror $side 6.02] $vss_y [expr {$nt - 0.42}]
    foreach x {1.48 9.16} {
        latch_run [latch_mirror $side $x] $pt $vdd_y
    }

    # Buffer output
    set x [latch_mirror $side 1.92]
    latch_leg $x [expr {$nb + 3}] [expr {$pt - 1.5}] [expr {$s * $out}]
    latch_leg $x [expr {$pt - 1.5}] [expr {$nb + 3}] [expr {$s * $out}]
    latch_via [latch_mirror $side 2.32] $::latch_local_y

    # Buffer input
    set x [latch_mirror $side 1.7]
    wire m1 0.23 $x [expr {$nb + 3.275}] $x [expr {$pt - 1.82}]
    latch_via $x $::latch_sense_y

    # Keeper drain and gate
    set x [latch_mirror $side 4.245]
    latch_leg $x [expr {$nb + 0.42}] $::latch_sense_y [expr {$s * $out}]
    latch_via [latch_mirror $side 4.645] $::latch_sense_y
    set x [latch_mirror $side 3.6]
    wire m1 0.23 $x [expr {$nb + 0.695}] $x $::latch_local_y
    latch_via $x $::latch_local_y

    # Sense node from the sense pair
    set x [latch_mirror $side 5.58]
    latch_leg $x $nt [expr {$pt - 3}] [expr {$s * $in}]
    latch_leg $x [expr {$pt - 3}] $nt [expr {$s * $in}]
    latch_run [latch_mirror $side 5.18] $::latch_sense_y $nt
    latch_via [latch_mirror $side 5.18] $::latch_sense_y

    # Sense and cross pair gates on the opposite latch node
    foreach x {5.8 8.0} {
        set x [latch_mirror $side $x]
        wire m1 0.23 $x [expr {$nt + 0.275}] $x [expr {$pt - 3.32}]
    }
    wire m1 0.23 [latch_mirror $side 5.8] $other_y [latch_mirror $side 8.0] $other_y
    latch_via [latch_mirror $side 8.0] $other_y

    # Latch node: sense PMOS source, reset drain and cross PMOS drain joined
    # above the PMOS row, cross drains joined on the inner side
    set top_y [expr {$pt + 0.3}]
    foreach x {6.02 6.68 8.22} {
        latch_run [latch_mirror $side $x] [expr {$pt - 0.3}] $top_y
    }
    wire m1 0.23 [latch_mirror $side 6.02] $top_y [latch_mirror $side 8.22] $top_y
    set x [latch_mirror $side 8.22]
    latch_leg $x $nt [expr {$pt - 3}] [expr {$s * $out}]
    latch_leg $x [expr {$pt - 3}] $nt [expr {$s * $out}]
    latch_via [latch_mirror $side 8.62] $own_y

    # Cross and reset PMOS sources
    # The latch node closes the row above, so these sources reach vdd on a
    # metal2 bridge to the inner reset's supply strip.
    set bridge_y [expr {$pt - 0.3}]
    foreach x {7.12 7.78 9.16} {
        latch_via [latch_mirror $side $x] $bridge_y
    }
    latch_track $bridge_y [latch_mirror $side 7.12] [latch_mirror $side 9.16]

    # Inner node
    # The reset column lands on the input pair's drain strip itself.
    set x [latch_mirror $side 9.6]
    latch_leg $x [expr {$pt - 0.5}] $::latch_local_y [expr {$s * $out}]
    latch_via [latch_mirror $side 7.78] $::latch_sense_y
    latch_via [latch_mirror $side 10.0] $::latch_sense_y
    latch_track $::latch_sense_y [latch_mirror $side 7.78] [latch_mirror $side 10.0]

    # Reset gates
    foreach {x head} [list 6.9 [expr {$pt - 1.32}] 9.38 [expr {$pt - 0.82}]] {
        set x [latch_mirror $side $x]
        wire m1 0.23 $x $head $x $::latch_clkb_y
        latch_via $x $::latch_clkb_y
    }

    # Input pair: gates joined at the pin, outer strips on the tail
    set x [latch_mirror $side 10.0]
    rect m1 [expr {$x - 0.44}] 1.56 [expr {$x + 0.44}] 1.79
    via 1 3 $x 1.6
    foreach dx {-0.59 0.59} {
        latch_via [expr {$x + $dx}] $::latch_tail_y
    }

    # Local tracks
    latch_track $::latch_sense_y [latch_mirror $side 1.7] [latch_mirror $side 5.18]
    latch_track $::latch_local_y [latch_mirror $side 2.32] [latch_mirror $side 3.6]
}

# CELL
proc draw_latch_inv {} {
    set width $::latch_width
    set height $::latch_height
    set nb $::latch_nmos_bottom
    set pt $::latch_pmos_top

    # Clear a cell that was read from disk, since it would be drawn over
    load latch_inv
    box -10um -10um 40um 40um
    select area
    delete
    select clear

    # Wells, rings and rails
    rect nwell 0 7.035 24.0 [expr {$height - 0.135}]
    latch_ring psc psd 0.6 0.4 23.4 6.45
    latch_ring nsc nsd 0.6 7.3 23.4 [expr {$height - 0.4}]
    rect m1 0 0 $width 0.8
    rect m1 0 [expr {$height - 0.8}] $width $height
    for {set x 1.0} {$x < 23.5} {set x [expr {$x + 1.5}]} {
        via 0 1 $x 0.4
        via 0 1 $x [expr {$height - 0.4}]
    }

    latch_half left
    latch_half right

    # Tail and clock inverter, either side of the axis
    latch_fet XMT n 11.4 $nb 3 0.15 1 top
    latch_fet XMCN n 12.6 1.9 1 0.15 1 bottom
    latch_fet XMCP p 11.4 $pt 2 0.15 1 top

    # Tail node
    latch_via 11.18 $::latch_tail_y
    latch_track $::latch_tail_y 9.41 14.59

    # Clock inverter sources
    # The jumper vias sit 0.015 um outward of their strips, which leaves the
    # clock column 0.15 um of metal1 space on either side.
    latch_run 11.62 0.4 $nb
    latch_via 11.605 2.5
    latch_via 12.395 2.5
    latch_track 2.5 11.605 12.395
    latch_leg 11.18 $pt [expr {$height - 0.4}] -0.4

    # Clock, from the pin to both gates
    wire m1 0.23 12.0 1.625 12.0 [expr {$height - 1.6}]
    wire m1 0.23 12.0 1.625 12.6 1.625
    wire m1 0.23 11.4 [expr {$pt + 0.32}] 12.0 [expr {$pt + 0.32}]
    via 1 3 12.0 [expr {$height - 1.6}]

    # Inverted clock
    wire m1 0.23 11.4 [expr {$nb + 3.275}] 11.4 $::latch_clkb_y
    latch_via 11.4 $::latch_clkb_y
    latch_run 11.62 $::latch_clkb_y [expr {$pt - 2}]
    latch_run 12.82 2.9 $::latch_clkb_y
    latch_via 12.82 $::latch_clkb_y
    wire m2 $::latch_long_width 6.9 $::latch_clkb_y 17.1 $::latch_clkb_y

    # Latch nodes across the axis
    wire m2 $::latch_long_width 8.62 $::latch_latn_y 16.0 $::latch_latn_y
    wire m2 $::latch_long_width 8.0 $::latch_latp_y 15.38 $::latch_latp_y

    # Output pin t
    latch_run 1.92 $pt [expr {$height - 1.6}]
    wire m1 0.23 1.92 [expr {$height - 1.6}] 3.0 [expr {$height - 1.6}]
    via 1 3 3.0 [expr {$height - 1.6}]

    select clear
}

# PREAMPLIFIER AND LOADS
# via1 on a gate contact head, kept to the head's width so it clears the strips
proc gate_via {x y} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.13}] [expr {$x + 0.23}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# Heights in the slice, shared with the row
# The loads hang from the top of their implant at load_top, so their vdd ends
# and the vdd bus follow the drawn length.
set ::load_length 12.5
set ::slice(load_top) 31.88
set ::slice(load_centre) [expr {$::slice(load_top) - $::load_length / 2.0 - 2.28}]
set ::slice(vdd_y) [expr {round(($::slice(load_centre) - $::load_length / 2.0 - 0.9975) * 200.0) / 200.0}]
set ::slice(ring_bottom) 32.6
set ::slice(pair_y) 39.6
set ::slice(ring_top) 46.8
set ::slice(vtap_y) 33.325
set ::slice(vbn_y) 35.325
set ::slice(vin_y) 45.875

proc draw_preamp {} {
    set yp $::slice(pair_y)

    # LOADS
    # res_high_po at 0.69 um, a dummy bar outside each load, both ends of a dummy at vdd
    set yr $::slice(load_centre)
    set head [expr {$::load_length / 2.0 + 0.9975}]
    device xloads sky130_fd_pr__res_high_po_0p69 12 $yr 0 w 0.69 l $::load_length nx 4 guard 0
    set low [expr {$yr - $head}]
    set high [expr {$yr + $head}]
    rect m1 8.5 [expr {$low - 0.5}] 15.5 [expr {$low + 0.5}]
    via 1 4 10.2 $::slice(vdd_y)
    via 1 4 13.8 $::slice(vdd_y)
    foreach x {10.245 13.755} {
        via 1 2 $x $low
        via 1 2 $x $high
        wire m2 0.4 $x $low $x $high
    }

    # INPUT PAIR
    # A B B A on one gate line for each input, a shorted dummy at each end
    device xdummy_left sky130_fd_pr__nfet_01v8 8.425 $yp 0 w 12 l 0.5 nf 1 guard 0 viasrc 40 viadrn 40
    device xpair_left sky130_fd_pr__nfet_01v8 10.5 $yp 0 w 12 l 0.5 nf 2 guard 0 viasrc 40 viadrn 40
    device xpair_right sky130_fd_pr__nfet_01v8 13.5 $yp 0 w 12 l 0.5 nf 2 guard 0 viasrc 40 viadrn 40
    device xdummy_right sky130_fd_pr__nfet_01v8 15.575 $yp 0 w 12 l 0.5 nf 1 guard 0 viasrc 40 viadrn 40
    set top [expr {$yp + 6.275}]
    set bottom [expr {$yp - 6.275}]

    # vin on the outer gates, vtap on the inner ones
    wire m2 0.26 9.0 $top 15.0 $top
    gate_via 10.105 $top
    gate_via 13.895 $top
    via 2 4 9.0 $top
    via 2 4 15.0 $top
    wire m2 0.26 10.895 $bottom 13.105 $bottom
    gate_via 10.895 $bottom
    gate_via 13.105 $bottom
    via 2 3 12 $bottom

    # dummies to the ring
    foreach {x ring} {8.425 0.5 15.575 23.5} {
        wire m1 0.26 $ring $top $x $top
        via 0 1 $ring $top
    }

    # TAIL
    # two halves of four fingers, one either side of the pair
    set tail_strips {}
    set vss_strips {}
    foreach {side centre} {left 3.9 right 20.1} {
        device xtail_$side sky130_fd_pr__nfet_01v8 $centre $yp 0 w 8 l 1 nf 4 guard 0
        foreach y [list [expr {$yp + 4.275}] [expr {$yp - 4.275}]] {
            rect m1 [expr {$centre - 2.415}] [expr {$y - 0.115}] [expr {$centre + 2.415}] [expr {$y + 0.115}]
        }
        for {set k 0} {$k <= 4} {incr k} {
            set x [expr {$centre - 2.58 + 1.29 * $k}]
            if {$k % 2} { lappend tail_strips $x } else { lappend vss_strips $x }
        }
    }
    via 1 4 3.255 $::slice(vbn_y)
    via 1 4 20.745 $::slice(vbn_y)
    set tail_y [expr {$yp - 1.4}]
    wire m2 0.4 [lindex $tail_strips 0] $tail_y [lindex $tail_strips end] $tail_y
    foreach x [concat $tail_strips {10.5 13.5}] { via 1 2 $x $tail_y }
    set vss_y [expr {$yp + 2.4}]
    wire m2 0.4 0.5 $vss_y 8.82 $vss_y
    wire m2 0.4 15.18 $vss_y 23.5 $vss_y
    foreach x [concat $vss_strips {8.03 8.82 15.18 15.97}] { via 1 2 $x $vss_y }
    via 0 2 0.5 $vss_y
    via 0 2 23.5 $vss_y

    # OUTPUTS
    # outn takes the outer strips, outp the inner ones. Each output runs straight
    # up from its load over the pair to its latch pin, on one metal3 line either
    # side of the tap line, because every micron of it loads the output pole.
    set latch_pin [expr {$::latch_y + 1.6}]
    set outer_y [expr {$yp + 0.4}]
    set inner_y [expr {$yp + 1.4}]
    wire m2 0.4 9.71 $outer_y 14.29 $outer_y
    via 1 2 9.71 $outer_y
    via 1 2 14.29 $outer_y
    wire m2 0.4 11.0 $inner_y 12.71 $inner_y
    via 1 2 11.29 $inner_y
    via 1 2 12.71 $inner_y
    foreach {load line pin join_y} [list 11.415 11.0 10 $inner_y 12.585 13.0 14 $outer_y] {
        via 1 2 $load $high
        wire m2 0.4 $load $high $line $high
        via 2 3 $line $high
        via 2 3 $line $join_y
        wire m3 0.3 $line $high $line $latch_pin
        wire m3 0.3 $line $latch_pin $pin $latch_pin
    }

    # Balance stub on outp
    # outn's strips face the dummies and its join spans the pair, so outn
    # carries 1.4 fF more wiring. The stub gives outp the same, because an
    # imbalance of 1 fF moves every trip point by about 0.6 mV.
    wire m3 0.3 11.0 $high 7.5 $high
    wire m3 0.3 7.5 $high 7.5 [expr {$high - 13}]

    # RING
    tap_ring p 0.5 $::slice(ring_bottom) 23.5 $::slice(ring_top)
    foreach x {4 20} { via 0 4 $x $::slice(ring_bottom) }
}

# SLICE AND ROW
set pitch 24.0
set latch_y 47.4

proc draw_slice {} {
    load slice -force
    draw_preamp
    box 0 0 0 0
    getcell latch_inv child 0 0 parent 0um ${::latch_y}um
    identify xlatch
    select clear
}

proc label_port {name layer x y index} {
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

proc draw_row {latch_height} {
    set top_y [expr {$::latch_y + $latch_height}]
    set width [expr {4 * $::pitch}]
    load comparator_row -force

    # SLICES
    for {set k 0} {$k < 4} {incr k} {
        box 0 0 0 0
        getcell slice child 0 0 parent [grid [expr {$k * $::pitch}]] 0um
        identify xslice[expr {$k + 1}]
        select clear
    }

    # LADDER
    # four segments stacked below the row, the taps taken up by wires of one length
    set ladder_x [expr {$width / 2.0}]
    set centres {-28.5 -21.0 -13.5 -6.0}
    for {set k 0} {$k < 4} {incr k} {
        device xsegment[expr {$k + 1}] sky130_fd_pr__res_generic_po $ladder_x [lindex $centres $k] 0 w 64 l 2.6 guard 0
    }
    for {set k 0} {$k < 3} {incr k} {
        set y [lindex $centres $k]
        rect m1 [expr {$ladder_x - 31.98}] [expr {$y + 1.355}] [expr {$ladder_x + 31.98}] [expr {$y + 6.145}]
    }
    set vtap_y $::slice(vtap_y)
    set taps {-24.75 -17.25 -9.75 -3.62}
    set length [expr {$vtap_y - [lindex $taps 0] + 5.0}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $::pitch + 12.0}]
        set y [lindex $taps $k]
        set run [expr {$length - ($vtap_y - $y)}]
        set pickup [expr {$k == 0 ? $x + $run : $x - $run}]
        via 1 2 $pickup $y
        wire m2 0.4 $pickup $y $x $y
        via 2 3 $x $y
        wire m3 0.3 $x $y $x $vtap_y
    }

    # BUSES
    set left -3.5
    set right [expr {$width + 3.5}]
    wire m4 0.5 $left $::slice(vdd_y) $right $::slice(vdd_y)
    wire m4 0.6 $left $::slice(ring_bottom) $right $::slice(ring_bottom)
    wire m4 0.5 $left $::slice(vbn_y) $right $::slice(vbn_y)
    wire m4 0.5 $left $::slice(vin_y) $right $::slice(vin_y)

    # POWER STRAPS
    foreach {vss vdd edge} [list -1.5 -3.0 0 [expr {$width + 1.5}] [expr {$width + 3.0}] $width] {
        wire m3 1.0 $vss $::slice(vdd_y) $vss $top_y
        wire m3 1.0 $vdd $::slice(vdd_y) $vdd $top_y
        via 3 4 $vss $::slice(ring_bottom)
        via 3 4 $vdd $::slice(vdd_y)
        rect m1 $edge $::latch_y [expr {$vss + ($vss < 0 ? -0.5 : 0.5)}] [expr {$::latch_y + 0.8}]
        via 1 3 $vss [expr {$::latch_y + 0.4}]
        rect m1 $edge [expr {$top_y - 0.8}] [expr {$vdd + ($vdd < 0 ? -0.5 : 0.5)}] $top_y
        via 1 3 $vdd [expr {$top_y - 0.4}]
    }

    # CLOCK SPINE
    # one feed in the middle, then an H: every latch sees the same length and vias
    set branch_y [expr {$top_y + 1.5}]
    set trunk_y [expr {$top_y + 3.5}]
    set port_y [expr {$top_y + 5.5}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $::pitch + 12.0}]
        wire m3 0.3 $x [expr {$top_y - 1.6}] $x $branch_y
        via 3 4 $x $branch_y
    }
    foreach {a b mid} [list 12 36 24 60 84 72] {
        wire m4 0.5 $a $branch_y $b $branch_y
        via 3 4 $mid $branch_y
        via 3 4 $mid $trunk_y
        wire m3 0.3 $mid $branch_y $mid $trunk_y
    }
    wire m4 0.5 24 $trunk_y 72 $trunk_y
    via 3 4 48 $trunk_y
    wire m3 0.3 48 $trunk_y 48 $port_y

    # OUTPUTS
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$k * $::pitch + 3.0}]
        wire m3 0.3 $x [expr {$top_y - 1.6}] $x $port_y
    }

    # PORTS
    label_port vin m4 [expr {$left + 0.3}] $::slice(vin_y) 1
    label_port low m1 $ladder_x -30.88 2
    label_port high m1 $ladder_x -3.62 3
    label_port clk m3 48 [expr {$port_y - 0.1}] 4
    label_port vbn m4 [expr {$left + 0.3}] $::slice(vbn_y) 5
    for {set k 0} {$k < 4} {incr k} {
        label_port t[expr {$k + 1}] m3 [expr {$k * $::pitch + 3.0}] [expr {$port_y - 0.1}] [expr {$k + 6}]
    }
    label_port vdd m3 -3.0 20 10
    label_port vss m3 -1.5 20 11
}

# MAIN
if {[catch {
    drc off
    draw_latch_inv
    draw_slice
    draw_row $::latch_height
    gds write build/layout/comparator_row.gds
} message]} {
    puts stderr "comparator_row: $message"
    exit 1
}
quit -noprompt

# a via stack from metal2 up to the top layer named; the via area is x0 y0 x1 y1
# and each metal pad overhangs it by 0.045 um top and bottom (via endcap rule)
proc via_column {x0 y0 x1 y1 top} {
    set layers {metal2 metal3 metal4 metal5}
    set vias {via2 via3 via4}
    if {$top eq "metal6"} {
        lappend vias via5
    }
    foreach layer [lrange $layers 0 [llength $vias]] {
        paint_rect $layer $x0 [on_grid [expr {$y0 - 0.045}]] $x1 [on_grid [expr {$y1 + 0.045}]]
    }
    foreach via $vias {
        paint_rect $via $x0 $y0 $x1 $y1
    }
}

proc cap_draw {instance x y side} {
    set x [on_grid $x]
    set y [on_grid $y]
    set plate [expr {$side + 1.2}]

    # half of the metal5 plate spacing, so that footprints can abut; the
    # kit's deck passes plates 0.21 um apart, but the manual asks 0.24 um
    # (Mn.e) and 0.6 um between plates over 10 um (Mn.f)
    if {$plate > 10} {
        set margin 0.3
    } else {
        set margin 0.12
    }

    # metal5 islands below the plate, then the plate
    set island_bottom 0.32
    set plate_bottom 1.225
    set x1 [on_grid [expr {$x + $plate + 2 * $margin}]]
    set y1 [on_grid [expr {$y + $plate_bottom + $plate + $margin}]]
    set px0 [on_grid [expr {$x + $margin}]]
    set py0 [on_grid [expr {$y + $plate_bottom}]]
    place_gencell cap_cmim $instance $px0 $py0 w $side l $side nx 1 ny 1 doports 0

    # topmetal1 tab from the top plate down over the islands; the generator
    # insets topmetal1 0.2 um into the MIM, but never below 1.64 um width
    set half [expr {max($side / 2.0 - 0.2, 0.82)}]
    set center [expr {$px0 + $plate / 2.0}]
    set tab_top [on_grid [expr {$py0 + $plate / 2.0 - $half + 0.4}]]
    paint_rect metal6 [on_grid [expr {$center - $half}]] $y [on_grid [expr {$center + $half}]] $tab_top

    # via columns, one top and one bottom plate column per slot
    set count [expr {max(1, int($side / 3.0))}]
    set slot [expr {$plate / $count}]
    set terms {}
    for {set i 0} {$i < $count} {incr i} {
        set xt [on_grid [expr {$px0 + ($i + 0.5) * $slot}]]
        set xb [on_grid [expr {$xt - 0.72}]]

        via_column [on_grid [expr {$xt - 0.31}]] [on_grid [expr {$y + $island_bottom}]] \
            [on_grid [expr {$xt + 0.31}]] [on_grid [expr {$y + $island_bottom + 0.62}]] metal6
        paint_rect metal2 [on_grid [expr {$xt - 0.1}]] $y [on_grid [expr {$xt + 0.1}]] \
            [on_grid [expr {$y + $island_bottom}]]

        via_column [on_grid [expr {$xb - 0.31}]] [on_grid [expr {$py0 + 0.05}]] \
            [on_grid [expr {$xb + 0.31}]] [on_grid [expr {$py0 + 0.46}]] metal5
        paint_rect metal2 [on_grid [expr {$xb - 0.1}]] $y [on_grid [expr {$xb + 0.1}]] \
            [on_grid [expr {$py0 + 0.05}]]

        lappend terms [list top $xt $y bottom] [list bottom $xb $y bottom]
    }
    return [dict create footprint [list $x $y $x1 $y1] terms $terms]
}

proc rppd_draw {instance x y w l} {
    # salblock reaches 0.2 um past the body, plus half of its 0.42 um
    # spacing; extblock and psd (marks.py) reach 0.18 um past the heads
    set margin 0.41
    set end 0.18
    set x [on_grid $x]
    set y [on_grid $y]
    set placed [place_gencell rppd $instance [on_grid [expr {$x + $margin}]] [on_grid [expr {$y + $end}]] \
        w $w l $l nx 1 m 1 bar 0 guard 0 snake 0 doports 0]
    lassign [lrange $placed 1 4] bx0 by0 bx1 by1
    set x1 [on_grid [expr {$bx1 + $margin}]]
    set y1 [on_grid [expr {$by1 + $end}]]
    set center [on_grid [expr {($bx0 + $bx1) / 2.0}]]

    # head pads out to the edges
    set left [on_grid [expr {$center - 0.1}]]
    set right [on_grid [expr {$center + 0.1}]]
    paint_rect metal2 $left $y $right [on_grid [expr {$by0 + 0.2}]]
    paint_rect metal2 $left [on_grid [expr {$by1 - 0.2}]] $right $y1

    set terms [list [list plus $center $y1 top] [list minus $center $y bottom]]
    return [dict create footprint [list $x $y $x1 $y1] terms $terms]
}

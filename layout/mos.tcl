# mos devices and well taps for the row placer; every coordinate is in um

namespace eval mos {
    variable m1_space 0.18
    variable m2_space 0.21
    variable m1_area 0.09
    # via1 and via2 are drawn 0.20 square, and the metal on either side runs
    # 0.045 past them along one axis (the tech file's wiring section)
    variable via 0.20
    variable via_end 0.045
    variable stub 0.20
    # half the diffusion spacing, so that two nmos footprints can touch
    variable diff_margin 0.105
    variable well_surround 0.31
    # a pmos diffusion longer than this between the row's taps gets a tie strip (LU.a
    # allows 20 um to a tie, and a tap may stand up to a tap pitch away)
    variable tie_reach 18.0
    # tie strip below the diffusion: clear of the gate's pSD (pSD.i, 0.30, and pSD.d1,
    # 0.03) and inside the well by NW.e
    variable tie_gap 0.35
    variable tie_height 0.40
    variable tie_well 0.24
}

# bounding box of one layer of the instance lying under the box
proc mos::layer_bounds {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}

# a tied device has its gates joined to the first source strip inside the footprint
# and no gate stub, so a dummy needs no track of its own above the row; a long pmos
# with source and drain on its bulk net (a gate capacitor, on_bulk 1) gets an n-tap
# strip along its bottom edge, joined to its source and drain strips on metal1
proc mos_draw {kind instance x y w l nf {tied 0} {on_bulk 0}} {
    set x [on_grid $x]
    set y [on_grid $y]
    set m2_space $mos::m2_space
    set via $mos::via
    set via_end $mos::via_end
    set half_via [expr {$via / 2.0}]
    set half_stub [expr {$mos::stub / 2.0}]
    set contact [dict get $sg13g2::ruleset contact_size]
    set metal_surround [dict get $sg13g2::ruleset metal_surround]

    switch $kind {
        nmos {set device sg13_lv_nmos; set diff_contact ndc; set margin $mos::diff_margin}
        pmos {set device sg13_lv_pmos; set diff_contact pdc; set margin 0}
        default {error "mos_draw: unknown kind $kind"}
    }

    # the kit's vias and gate straps are left out because they break M1.b, M2.b
    # and V1.b at small widths; polycov 1 shrinks the gate contact to its minimum
    set finger [on_grid [expr {$w / double($nf)}]]
    set placed [place_gencell $device $instance $x $y w $finger l $l nf $nf m 1 \
        guard 0 doports 0 topc 1 botc 0 conn_gates 0 \
        viasrc 0 viadrn 0 viagate 0 polycov 1]
    lassign $placed - bx0 by0 bx1 by1

    # measured contacts
    set inner [list [expr {$bx0 + 0.05}] [expr {$by0 + 0.05}] [expr {$bx1 - 0.05}] [expr {$by1 - 0.05}]]
    lassign [mos::layer_bounds $diff_contact {*}$inner] dx0 dy0 dx1 dy1
    lassign [mos::layer_bounds pc {*}$inner] - py0 - py1
    set pitch [expr {($dx1 - $dx0 - $contact) / double($nf)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [on_grid [expr {$dx0 + $contact / 2.0 + $k * $pitch}]]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [on_grid [expr {([lindex $strips $k] + [lindex $strips $k+1]) / 2.0}]]
    }
    set gate_y [on_grid [expr {($py0 + $py1) / 2.0}]]

    # gate straps, joined across fingers; a lone gate gets a wider metal1
    # pad to meet M1.d
    set pad_half [expr {$half_via + $via_end}]
    set gate_left [expr {[lindex $gates 0] - $pad_half}]
    set gate_right [expr {[lindex $gates end] + $pad_half}]
    set m1_half_height [expr {$half_via + 0.005}]
    if {$nf == 1} {
        set need [expr {$mos::m1_area / (2.0 * $m1_half_height) / 2.0}]
        set need [expr {ceil($need * 200.0 - 1e-6) / 200.0}]
        if {$need > $pad_half} {
            set gate_left [expr {[lindex $gates 0] - $need}]
            set gate_right [expr {[lindex $gates 0] + $need}]
        }
    }
    set m2_gate_bottom [expr {$gate_y - $half_via}]
    set m2_gate_left [expr {[lindex $gates 0] - $pad_half}]
    set m2_gate_right [expr {[lindex $gates end] + $pad_half}]

    # source and drain columns stop short of the gate strap
    set strip_m1_half [expr {$contact / 2.0 + $metal_surround}]
    set strip_top_limit $dy1
    foreach sx $strips {
        set gap [expr {max($m2_gate_left - ($sx + $half_stub), ($sx - $half_stub) - $m2_gate_right)}]
        if {$gap < $m2_space} {
            set strip_top_limit [expr {min($strip_top_limit, $m2_gate_bottom - $m2_space)}]
        }
    }
    set via_top [expr {min($dy1 - $via_end, $strip_top_limit - $via_end)}]
    set via_bottom [expr {min($dy0 + $via_end, $via_top - $via)}]
    set m1_bottom [expr {min($dy0, $via_bottom - $via_end,
        $dy1 - $mos::m1_area / (2.0 * $strip_m1_half))}]
    set m1_bottom [expr {floor($m1_bottom * 200.0 + 1e-6) / 200.0}]
    set m2_strip_top [expr {$via_top + $via_end}]

    # tie strip
    set tie [expr {$on_bulk && $kind eq "pmos" && $dx1 - $dx0 > $mos::tie_reach}]
    set bottom [expr {min($by0, $m1_bottom)}]
    if {$tie} {
        lassign [mos::layer_bounds pdiff {*}$inner] ax0 ay0 ax1
        set tie_top [on_grid [expr {$ay0 - $mos::tie_gap}]]
        set tie_bottom [on_grid [expr {$tie_top - $mos::tie_height}]]
        set m1_bottom [on_grid [expr {$tie_bottom + 0.07}]]
        set bottom [expr {min($bottom, $tie_bottom - $mos::tie_well)}]
    }

    # footprint, then shift everything so that its corner lands on x y
    set extent [list [expr {$bx0 - $margin}] $bottom [expr {$bx1 + $margin}] $by1]
    set shift_x [on_grid [expr {$x - [lindex $extent 0]}]]
    set shift_y [on_grid [expr {$y - [lindex $extent 1]}]]
    select cell $instance
    move_selection $shift_x $shift_y
    select clear
    set x0 $x
    set y0 $y
    set x1 [on_grid [expr {[lindex $extent 2] + $shift_x}]]
    set y1 [on_grid [expr {[lindex $extent 3] + $shift_y}]]
    set strips [lmap value $strips {on_grid [expr {$value + $shift_x}]}]
    set gates [lmap value $gates {on_grid [expr {$value + $shift_x}]}]
    foreach name {gate_y via_top via_bottom m1_bottom m2_strip_top dy1} {
        set $name [on_grid [expr {[set $name] + $shift_y}]]
    }
    if {$tie} {
        set ax0 [on_grid [expr {$ax0 + $shift_x}]]
        set ax1 [on_grid [expr {$ax1 + $shift_x}]]
        set tie_top [on_grid [expr {$tie_top + $shift_y}]]
        set tie_bottom [on_grid [expr {$tie_bottom + $shift_y}]]
        paint_rect nsd $ax0 $tie_bottom $ax1 $tie_top
        paint_rect nsc [expr {$ax0 + 0.07}] [expr {$tie_bottom + 0.07}] [expr {$ax1 - 0.07}] [expr {$tie_top - 0.07}]
        paint_rect m1 $ax0 [expr {$tie_bottom + 0.07}] $ax1 [expr {$tie_top - 0.07}]
    }
    set gate_left [on_grid [expr {$gate_left + $shift_x}]]
    set gate_right [on_grid [expr {$gate_right + $shift_x}]]
    set m2_gate_left [on_grid [expr {$m2_gate_left + $shift_x}]]
    set m2_gate_right [on_grid [expr {$m2_gate_right + $shift_x}]]

    # the kit places the gate contact far enough above the diffusion contacts
    # for this; check it anyway in case a new kit release moves it
    set rise [expr {max(0.0, $gate_y - $m1_half_height - $dy1)}]
    foreach sx $strips {
        set run [expr {max(0.0, $sx - $strip_m1_half - $gate_right, $gate_left - $sx - $strip_m1_half)}]
        if {hypot($run, $rise) < $mos::m1_space - 1e-6} {
            error "mos_draw: gate strap too close to the source and drain metal1 ($device w $w l $l nf $nf)"
        }
    }

    # gates
    paint_rect m1 $gate_left [expr {$gate_y - $m1_half_height}] $gate_right [expr {$gate_y + $m1_half_height}]
    paint_rect m2 $m2_gate_left [expr {$gate_y - $half_via}] $m2_gate_right [expr {$gate_y + $half_via}]
    set terms {}
    foreach gx $gates {
        paint_via via1 $gx $gate_y
        if {$tied} continue
        paint_rect m2 [expr {$gx - $half_stub}] $gate_y [expr {$gx + $half_stub}] $y1
        lappend terms [list g $gx $y1 top]
    }
    if {$tied} {
        set sx [lindex $strips 0]
        paint_rect m2 [expr {$sx - $half_stub}] [expr {$m2_strip_top - $via_end}] \
            [expr {$sx + $half_stub}] [expr {$gate_y + $half_via}]
        paint_rect m2 [expr {$sx - $half_stub}] [expr {$gate_y - $half_via}] \
            $m2_gate_left [expr {$gate_y + $half_via}]
    }

    # sources and drains
    set index 0
    foreach sx $strips {
        paint_rect m1 [expr {$sx - $strip_m1_half}] $m1_bottom [expr {$sx + $strip_m1_half}] $dy1
        paint_rect via1 [expr {$sx - $half_via}] $via_bottom [expr {$sx + $half_via}] $via_top
        paint_rect m2 [expr {$sx - $half_stub}] $y0 [expr {$sx + $half_stub}] $m2_strip_top
        lappend terms [list [expr {$index % 2 ? "d" : "s"}] $sx $y0 bottom]
        incr index
    }

    return [dict create footprint [list $x0 $y0 $x1 $y1] terms $terms]
}

# substrate tap: one contact, via1 and a stub to the bottom edge
proc ptap_draw {instance x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set margin $mos::diff_margin
    set contact_width 0.26
    set contact_height 0.36
    set implant 0.07
    set cx0 [expr {$x + $margin + $implant}]
    set cy0 [expr {$y + $margin + $implant}]
    set cx1 [expr {$cx0 + $contact_width}]
    set cy1 [expr {$cy0 + $contact_height}]
    box [um $cx0] [um $cy0] [um $cx1] [um $cy1]
    sg13g2::subconn_draw
    return [mos::tap_finish $x $y [expr {$cx1 + $implant + $margin}] \
        [expr {$cy1 + $implant + $margin}] [expr {($cx0 + $cx1) / 2.0}] [expr {($cy0 + $cy1) / 2.0}]]
}

# n-tap in its own nwell
proc ntap_draw {instance x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    set well $mos::well_surround
    set width 1.0
    set height 0.40
    set implant 0.07
    set sx0 [expr {$x + $well}]
    set sy0 [expr {$y + $well}]
    set sx1 [expr {$sx0 + $width}]
    set sy1 [expr {$sy0 + $height}]
    paint_rect nsd $sx0 $sy0 $sx1 $sy1
    paint_rect nsc [expr {$sx0 + $implant}] [expr {$sy0 + $implant}] [expr {$sx1 - $implant}] [expr {$sy1 - $implant}]
    paint_rect m1 [expr {$sx0 + $implant - 0.05}] [expr {$sy0 + $implant}] [expr {$sx1 - $implant + 0.05}] [expr {$sy1 - $implant}]
    set x1 [expr {$sx1 + $well}]
    set y1 [expr {$sy1 + $well}]
    paint_rect nwell $x $y $x1 $y1
    return [mos::tap_finish $x $y $x1 $y1 [expr {($sx0 + $sx1) / 2.0}] [expr {($sy0 + $sy1) / 2.0}]]
}

proc mos::tap_finish {x0 y0 x1 y1 cx cy} {
    set half [expr {$mos::via / 2.0}]
    set half_stub [expr {$mos::stub / 2.0}]
    set cx [on_grid $cx]
    set cy [on_grid $cy]
    paint_via via1 $cx $cy
    paint_rect m2 [expr {$cx - $half_stub}] $y0 [expr {$cx + $half_stub}] [expr {$cy + $half + $mos::via_end}]
    set x1 [on_grid $x1]
    set y1 [on_grid $y1]
    return [dict create footprint [list $x0 $y0 $x1 $y1] terms [list [list bulk $cx $y0 bottom]]]
}

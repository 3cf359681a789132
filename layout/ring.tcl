# ring core: three stage columns, inverters on top and loop gates and tri-state drivers
# below, joined through one channel between the two rows

namespace eval ring {
    # five metal1 levels between the rows; 2.13 um also keeps the vdd wells below
    # 1.8 um from the vr wells above (NW.b1)
    variable channel 2.13
    variable level_pitch 0.40
    # devices are drawn apart below y = 0, under every row, before they are moved in
    variable scratch_y -400.0
    variable m2_space 0.21
    variable m1_space 0.18
    # how far the inverters may move off their ideal place
    variable reach 2.0
    # pmos footprints carry their well and nmos footprints half the diffusion
    # spacing, so pmos neighbours overlap and a well keeps its NW.d gap to an nmos
    variable pmos_overlap [expr {2.0 * $mos::well_surround - 2.0 * $mos::diff_margin}]
    variable well_gap [expr {$mos::well_surround - $mos::diff_margin}]
    # the lower row is drawn upside down, so that its sources and drains face the
    # inverters across the channel and its gates face the bottom edge
    variable lower {
        {pmos MTPE tristate.wp {vdd tp}}
        {pmos MTPD tristate.wp {tp n}}
        {nmos MTND tristate.wn {n tn}}
        {nmos MTNE tristate.wn {tn vss}}
        {nmos MGN  gate.wn     {o next}}
        {pmos MGP  gate.wp     {o next}}
    }
    variable wires {}
    variable vias {}
    variable tracks {}
}

# space from one footprint to the next, by kind: pmos, nmos or an n-tap
proc ring::gap {before after} {
    variable pmos_overlap
    variable well_gap
    set wells [expr {($before in {pmos tap}) + ($after in {pmos tap})}]
    if {$wells == 1} {return $well_gap}
    if {$before eq "pmos" && $after eq "pmos"} {return [expr {-$pmos_overlap}]}
    return 0.0
}

proc ring::wire2 {x y0 y1} {
    paint_rect m2 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}

# a vertical metal2 of one net from y_from to a metal1 track at y_track, with its via
proc ring::drop {net x y_from y_track} {
    variable wires
    variable vias
    set wire [drop_wire $net $x $y_from $y_track]
    wire2 $x [lindex $wire 2] [lindex $wire 3]
    paint_via via1 $x $y_track
    lappend wires $wire
    lappend vias [list $net $x $y_track]
}

proc ring::drop_wire {net x y_from y_track} {
    if {$y_track > $y_from} {
        return [list $net $x $y_from [expr {$y_track + 0.15}]]
    }
    return [list $net $x [expr {$y_track - 0.15}] $y_from]
}

proc ring::track {net y xs} {
    variable tracks
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.15}]
    set x1 [expr {[lindex $xs end] + 0.15}]
    paint_rect m1 $x0 [expr {$y - 0.11}] $x1 [expr {$y + 0.11}]
    lappend tracks [list $net $y $x0 $x1]
}

# whether two squares or strips of one layer, drawn size wide and centred on their
# x, break its spacing; pieces of one net may overlap or abut
proc ring::clash {a b size space} {
    lassign $a net x y0 y1
    lassign $b other u v0 v1
    set gap_x [expr {abs($x - $u) - $size}]
    set gap_y [expr {max($v0 - $y1, $y0 - $v1)}]
    if {$gap_x < 1e-6 && $gap_y < 1e-6} {
        return [expr {$net ne $other}]
    }
    return [expr {hypot(max($gap_x, 0.0), max($gap_y, 0.0)) < $space - 1e-6}]
}

proc ring::via_box {via} {
    lassign $via net x y
    return [list $net $x [expr {$y - 0.1}] [expr {$y + 0.1}]]
}

# whether new channel wires and vias keep their spacing to those drawn so far
proc ring::fits {wires vias} {
    variable m2_space
    foreach wire $wires {
        foreach other $ring::wires {
            if {[clash $wire $other 0.2 $m2_space]} {return 0}
        }
    }
    foreach via $vias {
        foreach other $ring::vias {
            if {$via eq $other} continue
            if {[clash [via_box $via] [via_box $other] 0.2 0.22]} {return 0}
        }
    }
    return 1
}

# stops the build where two channel wires or tracks break their spacing; a new set of
# device widths can cause it, and the kit's deck would report only a bare spacing error
proc ring::check {} {
    variable wires
    variable vias
    variable tracks
    variable m1_space
    variable m2_space
    set count [llength $wires]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[clash [lindex $wires $i] [lindex $wires $j] 0.2 $m2_space]} {
                error "ring: metal2 too close: [lindex $wires $i] and [lindex $wires $j]"
            }
        }
    }
    set vias [lsort -unique $vias]
    set count [llength $vias]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[clash [via_box [lindex $vias $i]] [via_box [lindex $vias $j]] 0.2 0.22]} {
                error "ring: via1 too close: [lindex $vias $i] and [lindex $vias $j]"
            }
        }
    }
    set count [llength $tracks]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tracks $i] net y x0 x1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $tracks $j] other v u0 u1
            if {abs($y - $v) > 1e-6} continue
            set gap [expr {max($u0 - $x1, $x0 - $u1)}]
            if {$gap >= $m1_space - 1e-6 || ($net eq $other && $gap < 1e-6)} continue
            error "ring: metal1 tracks of $net and $other too close at y $y"
        }
    }
}

# moves drawn items, paint and subcells, by dx dy
proc ring::shift {info instances dx dy} {
    lassign [dict get $info footprint] x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    select area
    foreach instance $instances {select less cell $instance}
    move_selection $dx $dy
    select clear
    foreach instance $instances {
        select cell $instance
        move_selection $dx $dy
        select clear
    }
    return [moved $info $dx $dy]
}

proc ring::moved {info dx dy} {
    lassign [dict get $info footprint] x0 y0 x1 y1
    set terms {}
    foreach term [dict get $info terms] {
        lassign $term role tx ty side
        lappend terms [list $role [on_grid [expr {$tx + $dx}]] [on_grid [expr {$ty + $dy}]] $side]
    }
    return [dict create footprint [list [on_grid [expr {$x0 + $dx}]] [on_grid [expr {$y0 + $dy}]] \
        [on_grid [expr {$x1 + $dx}]] [on_grid [expr {$y1 + $dy}]]] terms $terms]
}

# turns a drawn item upside down within its footprint and moves it by dx dy;
# the subcell and the paint are flipped apart, because a selected area holds
# only copies of the subcell's paint
proc ring::flip {info instance dx dy} {
    lassign [dict get $info footprint] x0 y0 x1 y1
    set mirror [expr {$y0 + $y1}]
    lassign [mos::layer_bounds m2 $x0 $y0 $x1 $y1] - before_bottom - before_top

    box [um $x0] [um $y0] [um $x1] [um $y1]
    select area
    if {$instance ne ""} {select less cell $instance}
    upsidedown
    select clear
    lassign [mos::layer_bounds m2 $x0 [expr {$y0 - 5}] $x1 [expr {$y1 + 5}]] - after_bottom
    box [um $x0] [um [expr {$y0 - 5}]] [um $x1] [um [expr {$y1 + 5}]]
    select area
    if {$instance ne ""} {select less cell $instance}
    move_selection 0 [expr {$mirror - $before_top - $after_bottom}]
    move_selection $dx $dy
    select clear

    if {$instance ne ""} {
        select cell $instance
        lassign [box values] - cell_bottom - cell_top
        upsidedown
        lassign [box values] - flipped_bottom
        move_selection 0 [expr {$mirror - $cell_top - $flipped_bottom}]
        move_selection $dx $dy
        select clear
    }

    set terms {}
    foreach term [dict get $info terms] {
        lassign $term role tx ty side
        lappend terms [list $role [on_grid [expr {$tx + $dx}]] [on_grid [expr {$mirror - $ty + $dy}]] \
            [expr {$side eq "top" ? "bottom" : "top"}]]
    }
    return [dict create footprint [list [on_grid [expr {$x0 + $dx}]] [on_grid [expr {$y0 + $dy}]] \
        [on_grid [expr {$x1 + $dx}]] [on_grid [expr {$y1 + $dy}]]] terms $terms]
}

# cuts each source and drain strip's metal2 and via1 back to the via nearest its
# stub, because the full-length metal2 doubles the coupling between neighbouring
# strips and the metal1 under it carries the current well enough
proc ring::slim {info} {
    lassign [dict get $info footprint] x0 y0 x1 y1
    foreach term [dict get $info terms] {
        lassign $term role x - side
        if {$role ni {s d}} continue
        lassign [mos::layer_bounds via1 [expr {$x - 0.05}] $y0 [expr {$x + 0.05}] $y1] - via_bottom - via_top
        if {$via_top - $via_bottom < 0.6} continue
        if {$side eq "bottom"} {
            box [um [expr {$x - 0.1}]] [um [expr {$via_bottom + 0.305}]] [um [expr {$x + 0.1}]] [um [expr {$via_top + 0.045}]]
        } else {
            box [um [expr {$x - 0.1}]] [um [expr {$via_bottom - 0.045}]] [um [expr {$x + 0.1}]] [um [expr {$via_top - 0.305}]]
        }
        erase m2
        erase via1
    }
}

# x of every strip or gate of a drawn device, left to right
proc ring::xs {info roles} {
    set xs {}
    foreach term [dict get $info terms] {
        if {[lindex $term 0] in $roles} {lappend xs [lindex $term 1]}
    }
    return [lsort -real $xs]
}

proc ring::height {info} {
    lassign [dict get $info footprint] - y0 - y1
    return [expr {$y1 - $y0}]
}

proc ring_draw {instance x y} {
    global sizes
    set lmin 0.13
    set level_pitch $ring::level_pitch
    set well_gap $ring::well_gap
    set ring::wires {}
    set ring::vias {}
    set ring::tracks {}
    set scratch $ring::scratch_y
    set drawn 0

    # inverter groups (vr tap, pmos, nmos, substrate tap), drawn apart and moved in later
    set upper_height 0.0
    for {set k 0} {$k < 3} {incr k} {
        set draw_y [expr {$scratch - 20.0 * [incr drawn]}]
        set vr_tap [ntap_draw ${instance}_vrtap$k 0.0 $draw_y]
        set p_x [lindex [dict get $vr_tap footprint] 2]
        set p_info [mos_draw pmos ${instance}_MRP$k $p_x $draw_y $sizes(ring.wp) $sizes(ring.l) $sizes(ring.ng_p)]
        set n_x [on_grid [expr {[lindex [dict get $p_info footprint] 2] + $well_gap}]]
        set n_info [mos_draw nmos ${instance}_MRN$k $n_x $draw_y $sizes(ring.wn) $sizes(ring.l) $sizes(ring.ng_n)]
        set p_tap [ptap_draw ${instance}_ptap$k [lindex [dict get $n_info footprint] 2] $draw_y]
        set group_height [expr {max([ring::height $p_info], [ring::height $n_info])}]
        set upper_height [expr {max($upper_height, $group_height)}]
        set group_right [lindex [dict get $p_tap footprint] 2]
        set upper($k) [list $vr_tap $p_info $n_info $p_tap \
            [dict create footprint [list 0.0 $draw_y $group_right [expr {$draw_y + $group_height}]] terms {}]]
    }
    set upper_pitch [expr {$group_right + $well_gap}]

    # lower row, drawn apart first, because the row's height comes from its tallest
    # device; the column pitch is the wider of the two rows
    set left_tap [ntap_draw ${instance}_vddtap_left [on_grid $x] [expr {$scratch - 20.0 * [incr drawn]}]]
    set left [lindex [dict get $left_tap footprint] 2]
    set previous tap
    set cursor $left
    set lower_height 0.0
    for {set k 0} {$k < 3} {incr k} {
        set first [lindex $ring::lower 0 0]
        if {$k == 0} {
            set base(0) [on_grid [expr {$cursor + [ring::gap $previous $first]}]]
        } else {
            set natural [expr {$cursor + [ring::gap $previous $first] - $base(0)}]
            if {$k == 1} {set pitch [on_grid [expr {max($natural, $upper_pitch)}]]}
            set base($k) [on_grid [expr {$base(0) + $k * $pitch}]]
            # pmos wells on both sides of a widened column joint become one
            if {$previous eq "pmos" && $first eq "pmos" && $base($k) > $cursor + 1e-6} {
                lappend joints [list $cursor $base($k)]
            }
        }
        set cursor $base($k)
        set previous ""
        foreach device $ring::lower {
            lassign $device kind name key nets
            if {$previous ne ""} {
                set cursor [on_grid [expr {$cursor + [ring::gap $previous $kind]}]]
            }
            set draw_y [expr {$scratch - 20.0 * [incr drawn]}]
            set info [mos_draw $kind ${instance}_$name$k $cursor $draw_y $sizes($key) $lmin 1]
            set scratch_info($name,$k) $info
            set lower_height [expr {max($lower_height, [ring::height $info])}]
            lassign [dict get $info footprint] - - cursor
            set previous $kind
        }
    }
    set right_x [on_grid [expr {$cursor + [ring::gap $previous tap]}]]

    # rows and channels, bottom to top
    set trigb_level [on_grid [expr {$y + 0.36}]]
    set trig_level [on_grid [expr {$trigb_level + $level_pitch}]]
    set icb_level [on_grid [expr {$trig_level + $level_pitch}]]
    set lower_bottom [on_grid [expr {$icb_level + 0.35}]]
    set lower_top [on_grid [expr {$lower_bottom + $lower_height}]]
    set upper_bottom [on_grid [expr {$lower_top + $ring::channel}]]
    set top [on_grid [expr {$upper_bottom + $upper_height}]]
    set return_y [on_grid [expr {$top + 0.3}]]
    set edge [on_grid [expr {$return_y + 0.36}]]
    set levels {}
    for {set level 0} {$level < 5} {incr level} {
        lappend levels [on_grid [expr {$lower_top + 0.36 + $level * $level_pitch}]]
    }
    lassign $levels n_level out_level vss_level vr_level vdd_level

    # lower row in place
    for {set k 0} {$k < 3} {incr k} {
        set next [expr {($k + 1) % 3}]
        foreach device $ring::lower {
            lassign $device kind name key nets
            set info $scratch_info($name,$k)
            lassign [dict get $info footprint] - - - fy1
            set info [ring::flip $info ${instance}_$name$k 0 [on_grid [expr {$lower_top - $fy1}]]]
            ring::slim $info
            set lower($name,$k) $info
            set strips [ring::xs $info {s d}]
            foreach strip $strips net $nets {
                lappend up($net,$k) $strip
            }
        }

        # series nodes of the tri-state stacks, joined inside the row
        foreach net {tp tn} {
            set xs [lsort -real $up($net,$k)]
            paint_rect m2 [expr {[lindex $xs 0] - 0.1}] [expr {$lower_top - 0.2}] \
                [expr {[lindex $xs end] + 0.1}] $lower_top
        }

        # gates, down to the gate channel
        foreach {name net} {MTPE trig MTPD icb MTND icb MTNE trigb MGN trig MGP trigb} {
            set info $lower($name,$k)
            set gate [lindex [ring::xs $info g] 0]
            set device_bottom [lindex [dict get $info footprint] 1]
            set drop_net [expr {$net eq "icb" ? "icb_$k" : $net}]
            ring::drop $drop_net $gate $device_bottom [set ${net}_level]
            lappend gate_x($net,$k) $gate
        }

        # sources and drains, up to the channel
        foreach {net level name} [list vdd $vdd_level vdd n $n_level n_$k next $n_level n_$next \
                                      o $out_level o_$k vss $vss_level vss] {
            foreach strip $up($net,$k) {
                ring::drop $name $strip $lower_top $level
                switch $net {
                    vdd {lappend vdd_xs $strip}
                    n {lappend n_xs($k,$k) $strip}
                    next {lappend n_xs($next,$k) $strip}
                    o {lappend out_xs($k) $strip}
                    vss {lappend vss_xs $strip}
                }
            }
        }
    }

    # vdd taps at both ends, because the block is wider than the 20 um that latch-up
    # allows; they are flipped so that their stubs meet the channel
    set right_tap [ntap_draw ${instance}_vddtap_right $right_x [expr {$scratch - 20.0 * [incr drawn]}]]
    foreach info [list $left_tap $right_tap] {
        lassign [dict get $info footprint] - - - fy1
        set info [ring::flip $info "" 0 [on_grid [expr {$lower_top - $fy1}]]]
        set vdd_x [lindex [dict get $info terms] 0 1]
        ring::drop vdd $vdd_x $lower_top $vdd_level
        lappend vdd_xs $vdd_x
    }
    set right [lindex [dict get $info footprint] 2]

    # inverter groups in place: the riser between the pmos and the nmos is meant to land
    # midway between the lower row's two n strips, and moves to the nearest place where
    # the channel wires of both rows keep their spacing
    set limit [on_grid $x]
    for {set k 0} {$k < 3} {incr k} {
        lassign $upper($k) vr_tap p_info n_info p_tap group
        set riser [expr {([lindex [ring::xs $p_info {s d}] end] + [lindex [ring::xs $n_info {s d}] 0]) / 2.0}]
        set n_strips [lsort -real $up(n,$k)]
        set target [on_grid [expr {([lindex $n_strips 0] + [lindex $n_strips end]) / 2.0 - $riser}]]
        lassign [dict get $group footprint] gx0 gy0 gx1
        set dy [on_grid [expr {$upper_bottom - $gy0}]]
        set offsets {}
        for {set step 0} {$step * 0.005 <= $ring::reach} {incr step} {
            lappend offsets [on_grid [expr {$target + $step * 0.005}]] [on_grid [expr {$target - $step * 0.005}]]
        }
        set chosen ""
        foreach dx $offsets {
            if {$gx0 + $dx < $limit - 1e-6 || $gx1 + $dx > $right + 1e-6} continue
            set wires {}
            set vias {}
            foreach {net level strips} [list \
                    vr $vr_level [concat [ring::xs $vr_tap bulk] [ring::xs $p_info s]] \
                    o_$k $out_level [concat [ring::xs $p_info d] [ring::xs $n_info d]] \
                    vss $vss_level [ring::xs $n_info s]] {
                foreach strip $strips {
                    lappend wires [ring::drop_wire $net [expr {$strip + $dx}] $upper_bottom $level]
                    lappend vias [list $net [on_grid [expr {$strip + $dx}]] $level]
                }
            }
            lappend wires [ring::drop_wire n_$k [expr {$riser + $dx}] $top $n_level]
            lappend vias [list n_$k [on_grid [expr {$riser + $dx}]] $n_level]
            lappend wires [ring::drop_wire vss [expr {[ring::xs $p_tap bulk] + $dx}] $upper_bottom $vss_level]
            if {[ring::fits $wires $vias]} {
                set chosen $dx
                break
            }
        }
        if {$chosen eq ""} {
            error "ring: the inverters of stage $k find no place within $ring::reach um where their channel wires keep their spacing"
        }
        ring::shift $group [list ${instance}_MRP$k ${instance}_MRN$k] $chosen $dy
        foreach name {vr_tap p_info n_info p_tap} {
            set $name [ring::moved [set $name] $chosen $dy]
        }
        set riser [on_grid [expr {$riser + $chosen}]]
        set limit [on_grid [expr {[lindex [dict get $p_tap footprint] 2] + $well_gap}]]
        ring::slim $p_info
        ring::slim $n_info

        # inverter gates joined across the well gap at the top, and the riser down to the channel;
        # each device's gate pad is filled up to the top bar, because a pad that ends less than
        # 0.21 um under the bar leaves a notch (M2.b), as NMOS fingers 0.5 um wider than the
        # PMOS ones did
        set half_pad [expr {$mos::via / 2.0 + $mos::via_end}]
        foreach info [list $p_info $n_info] {
            lassign [dict get $info footprint] fx0 fy0 fx1 fy1
            set gates [ring::xs $info g]
            lassign [mos::layer_bounds via1 [expr {[lindex $gates 0] - 0.05}] $fy0 \
                [expr {[lindex $gates 0] + 0.05}] $fy1] - pad_bottom
            paint_rect m2 [expr {[lindex $gates 0] - $half_pad}] $pad_bottom \
                [expr {[lindex $gates end] + $half_pad}] $top
        }
        paint_rect m2 [expr {[lindex [ring::xs $p_info g] 0] - $half_pad}] [expr {$top - 0.25}] \
            [expr {[lindex [ring::xs $n_info g] end] + $half_pad}] $top
        ring::drop n_$k $riser $top $n_level
        lappend n_xs($k,$k) $riser

        # channel stubs of the upper row
        set vr_tap_x [ring::xs $vr_tap bulk]
        foreach strip [concat [ring::xs $p_info d] [ring::xs $n_info d]] {
            ring::drop o_$k $strip $upper_bottom $out_level
            lappend out_xs($k) $strip
        }
        foreach strip [concat $vr_tap_x [ring::xs $p_info s]] {
            ring::drop vr $strip $upper_bottom $vr_level
            lappend vr_xs $strip
        }
        foreach strip [ring::xs $n_info s] {
            ring::drop vss $strip $upper_bottom $vss_level
            lappend vss_xs $strip
        }

        # the substrate tap's stub joins a lower vss stub that it overlaps, or has a via of its own
        set p_tap_x [ring::xs $p_tap bulk]
        set joined 0
        foreach wire $ring::wires {
            lassign $wire net wire_x
            if {$net eq "vss" && abs($wire_x - $p_tap_x) < 0.2 - 1e-6} {set joined 1}
        }
        if {$joined} {
            ring::wire2 $p_tap_x $upper_bottom [expr {$vss_level - 0.15}]
            lappend ring::wires [ring::drop_wire vss $p_tap_x $upper_bottom $vss_level]
        } else {
            ring::drop vss $p_tap_x $upper_bottom $vss_level
            lappend vss_xs $p_tap_x
        }

        set exits($k) [list $riser $vr_tap_x $p_tap_x]
    }

    # vdd wells of the lower row, joined by a strip under the row that keeps
    # 0.31 um (NW.d) from the flipped nmos diffusions
    lassign [mos::layer_bounds ndiff $left $lower_bottom $right $lower_top] - ndiff_bottom
    set strip_top [on_grid [expr {min($lower_bottom + 0.15, $ndiff_bottom - 0.31)}]]
    set strip_bottom [on_grid [expr {$strip_top - 0.62}]]
    paint_rect nwell [on_grid $x] $strip_bottom $right $strip_top
    for {set k 0} {$k < 3} {incr k} {
        foreach device $ring::lower {
            lassign $device kind name
            if {$kind ne "pmos"} continue
            lassign [dict get $lower($name,$k) footprint] fx0 - fx1
            paint_rect nwell $fx0 $strip_bottom $fx1 $lower_top
        }
    }
    if {[info exists joints]} {
        foreach joint $joints {
            paint_rect nwell [lindex $joint 0] $strip_bottom [lindex $joint 1] $lower_top
        }
    }

    # channel tracks
    ring::track n_0 $n_level $n_xs(0,0)
    ring::track n_0 $n_level $n_xs(0,2)
    ring::track n_1 $n_level [concat $n_xs(1,0) $n_xs(1,1)]
    ring::track n_2 $n_level [concat $n_xs(2,1) $n_xs(2,2)]

    # the loop's return runs over the inverters, clear of the channel tracks
    lassign $exits(0) n0_x
    set return_x [lindex [lsort -real $n_xs(0,2)] end]
    ring::wire2 $return_x $n_level [expr {$return_y + 0.15}]
    paint_via via1 $return_x $return_y
    ring::wire2 $n0_x $top $edge
    paint_via via1 $n0_x $return_y
    ring::track n_0 $return_y [list $n0_x $return_x]
    for {set k 0} {$k < 3} {incr k} {ring::track o_$k $out_level $out_xs($k)}
    ring::track vss $vss_level $vss_xs
    ring::track vr $vr_level $vr_xs
    ring::track vdd $vdd_level $vdd_xs

    # gate channel tracks
    set trig_xs {}
    set trigb_xs {}
    for {set k 0} {$k < 3} {incr k} {
        ring::track icb_$k $icb_level $gate_x(icb,$k)
        lappend trig_xs {*}$gate_x(trig,$k)
        lappend trigb_xs {*}$gate_x(trigb,$k)
    }
    ring::track trig $trig_level $trig_xs
    ring::track trigb $trigb_level $trigb_xs
    ring::check

    # stubs at the block edges
    set bottom [on_grid $y]
    set terms {}
    for {set k 0} {$k < 3} {incr k} {
        set icb_x [lindex $gate_x(icb,$k) 0]
        ring::wire2 $icb_x $bottom $icb_level
        lappend terms [list icb_$k $icb_x $bottom bottom]
    }
    set trig_x [lindex $gate_x(trig,1) 1]
    set trigb_x [lindex $gate_x(trigb,1) 0]
    ring::wire2 $trig_x $bottom $trig_level
    ring::wire2 $trigb_x $bottom $trigb_level
    lappend terms [list trig $trig_x $bottom bottom] [list trigb $trigb_x $bottom bottom]

    lassign $exits(1) - vr_x vss_x
    ring::wire2 $vr_x [expr {$upper_bottom + 0.3}] $edge
    ring::wire2 $vss_x [expr {$upper_bottom + 0.3}] $edge
    ring::wire2 $vdd_x $vdd_level $edge
    lappend terms [list n_0 $n0_x $edge top] [list vr $vr_x $edge top] [list vss $vss_x $edge top] \
        [list vdd $vdd_x $edge top]

    return [dict create footprint [list [on_grid $x] $bottom $right $edge] terms $terms]
}

# ring core: three stage columns, inverters on top and loop gates and tri-state drivers
# below, joined through one channel between the two rows

namespace eval ring {
    variable column 6.95
    variable channel 2.13
    variable level_pitch 0.40
    variable scratch_y -400.0
    # the lower row is drawn upside down, so that its sources and drains face the
    # inverters across the channel and its gates face the bottom edge
    variable lower {
        {pmos MTPE 0.0  tristate.wp 1 {vdd tp}}
        {pmos MTPD 1.02 tristate.wp 1 {tp n}}
        {nmos MTND 2.66 tristate.wn 1 {n tn}}
        {nmos MTNE 3.68 tristate.wn 1 {tn vss}}
        {nmos MGN  4.70 gate.wn     1 {o next}}
        {pmos MGP  5.93 gate.wp     1 {o next}}
    }
}

proc ring::wire2 {x y0 y1} {
    paint_rect m2 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}

# a vertical metal2 from y_from to a metal1 track at y_track, with its via
proc ring::drop {x y_from y_track} {
    if {$y_track > $y_from} {
        wire2 $x $y_from [expr {$y_track + 0.15}]
    } else {
        wire2 $x [expr {$y_track - 0.15}] $y_from
    }
    paint_via via1 $x $y_track
}

proc ring::track {y xs} {
    set xs [lsort -real $xs]
    paint_rect m1 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.11}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.11}]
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

proc ring_draw {instance x y} {
    global sizes
    set lmin 0.13
    set pitch $ring::column
    set level_pitch $ring::level_pitch

    # rows and channels, bottom to top
    set left [on_grid [expr {$x + 1.62}]]
    set gate_levels [list [expr {$y + 1.16}] [expr {$y + 0.76}] [expr {$y + 0.36}]]
    set lower_bottom [on_grid [expr {$y + 1.51}]]
    set lower_top [on_grid [expr {$lower_bottom + 3.68}]]
    set upper_bottom [on_grid [expr {$lower_top + $ring::channel}]]
    set top [on_grid [expr {$upper_bottom + 3.68}]]
    set return_y [on_grid [expr {$top + 0.3}]]
    set edge [on_grid [expr {$return_y + 0.36}]]
    set levels {}
    for {set level 0} {$level < 5} {incr level} {
        lappend levels [on_grid [expr {$lower_top + 0.36 + $level * $level_pitch}]]
    }
    lassign $levels n_level out_level vss_level vr_level vdd_level
    set icb_level [on_grid [lindex $gate_levels 0]]
    set trig_level [on_grid [lindex $gate_levels 1]]
    set trigb_level [on_grid [lindex $gate_levels 2]]

    set drawn 0
    for {set k 0} {$k < 3} {incr k} {
        set next [expr {($k + 1) % 3}]
        set base [on_grid [expr {$left + $k * $pitch}]]

        # lower row, drawn apart and flipped into place
        foreach device $ring::lower {
            lassign $device kind name offset key nf nets
            set width $sizes($key)
            set draw_y [expr {$y + $ring::scratch_y - 20.0 * [incr drawn]}]
            set info [mos_draw $kind ${instance}_$name$k $base $draw_y $width $lmin $nf]
            lassign [dict get $info footprint] - fy0 - fy1
            set info [ring::flip $info ${instance}_$name$k [on_grid $offset] \
                [on_grid [expr {$lower_top - $fy1}]]]
            ring::slim $info
            set strips [ring::xs $info {s d}]
            set gate [lindex [ring::xs $info g] 0]
            lassign [dict get $info footprint] - device_bottom
            set lower($name) [list $strips $gate $device_bottom]
        }

        # lower row sources and drains
        foreach device $ring::lower {
            lassign $device kind name offset key nf nets
            lassign $lower($name) strips
            foreach strip $strips net $nets {
                lappend up($net,$k) $strip
            }
        }
        # series nodes of the tri-state stacks, joined inside the row
        foreach {net a b} [list tp [lindex $lower(MTPE) 0 1] [lindex $lower(MTPD) 0 0] \
                               tn [lindex $lower(MTND) 0 1] [lindex $lower(MTNE) 0 0]] {
            paint_rect m2 [expr {$a - 0.1}] [expr {$lower_top - 0.2}] [expr {$b + 0.1}] $lower_top
        }

        # lower row gates, down to the gate channel
        foreach {name net} {MTPE trig MTPD icb MTND icb MTNE trigb MGN trig MGP trigb} {
            lassign $lower($name) - gate device_bottom
            set level [set ${net}_level]
            ring::drop $gate $device_bottom $level
            lappend gate_x($net,$k) $gate
        }

        # inverter, upright
        set p_x [on_grid [expr {$base + 0.51}]]
        set n_x [on_grid [expr {$base + 2.66}]]
        set p_info [mos_draw pmos ${instance}_MRP$k $p_x $upper_bottom $sizes(ring.wp) $sizes(ring.l) $sizes(ring.ng_p)]
        set n_info [mos_draw nmos ${instance}_MRN$k $n_x $upper_bottom $sizes(ring.wn) $sizes(ring.l) $sizes(ring.ng_n)]
        ring::slim $p_info
        ring::slim $n_info
        lassign [ring::xs $p_info {s d}] p_s0 p_d p_s1
        lassign [ring::xs $n_info {s d}] n_s0 n_d n_s1

        # taps: vr on the left of each pmos, substrate on the right of each nmos
        set vr_tap [ntap_draw ${instance}_vrtap$k [expr {$p_x - 1.62}] $upper_bottom]
        set p_tap [ptap_draw ${instance}_ptap$k [expr {$n_x + 1.53}] $upper_bottom]
        set vr_tap_x [lindex [dict get $vr_tap terms] 0 1]
        set p_tap_x [lindex [dict get $p_tap terms] 0 1]

        # inverter gates joined across the well gap, and the riser down to the channel
        set riser [on_grid [expr {(($p_s1 + 0.1) + ($n_s0 - 0.1)) / 2.0}]]
        paint_rect m2 [expr {$p_x + 0.57}] [expr {$top - 0.25}] [expr {$n_x + 1.165}] $top
        ring::drop $riser $top $n_level

        # channel stubs of the upper row
        foreach strip [list $p_s0 $p_s1 $vr_tap_x] {ring::drop $strip $upper_bottom $vr_level}
        foreach strip [list $p_d $n_d] {ring::drop $strip $upper_bottom $out_level}
        foreach strip [list $n_s0 $n_s1] {ring::drop $strip $upper_bottom $vss_level}
        ring::wire2 $p_tap_x $upper_bottom [expr {$vss_level - 0.15}]
        lappend vr_xs $p_s0 $p_s1 $vr_tap_x
        lappend vss_xs $n_s0 $n_s1
        lappend out_xs($k) $p_d $n_d

        # channel stubs of the lower row
        foreach {net level} [list vdd $vdd_level n $n_level next $n_level o $out_level vss $vss_level] {
            foreach strip $up($net,$k) {
                ring::drop $strip $lower_top $level
                switch $net {
                    vdd {lappend vdd_xs $strip}
                    n {lappend n_xs($k,$k) $strip}
                    next {lappend n_xs($next,$k) $strip}
                    o {lappend out_xs($k) $strip}
                    vss {lappend vss_xs $strip}
                }
            }
        }
        lappend n_xs($k,$k) $riser

        set exits($k) [list $riser $vr_tap_x $p_tap_x]
    }

    # vdd taps at both ends, because the block is wider than the 20 um that latch-up
    # allows; they are flipped so that their stubs meet the channel
    foreach side {left right} tap_x [list [expr {$left - 1.62}] [expr {$left + 2 * $pitch + 7.36}]] {
        set info [ntap_draw ${instance}_vddtap_$side [on_grid $tap_x] [expr {$y + $ring::scratch_y}]]
        lassign [dict get $info footprint] - fy0 - fy1
        set info [ring::flip $info "" 0 [on_grid [expr {$lower_top - $fy1}]]]
        set vdd_x [lindex [dict get $info terms] 0 1]
        ring::drop $vdd_x $lower_top $vdd_level
        lappend vdd_xs $vdd_x
    }
    set right [lindex [dict get $info footprint] 2]

    # vdd wells of the lower row, joined along its bottom edge; the strip keeps
    # 0.31 um from the flipped nmos diffusions above it
    paint_rect nwell [expr {$left - 1.62}] [expr {$lower_bottom - 0.47}] $right [expr {$lower_bottom + 0.15}]
    for {set k 0} {$k < 3} {incr k} {
        set base [expr {$left + $k * $pitch}]
        paint_rect nwell $base [expr {$lower_bottom - 0.47}] [expr {$base + 2.45}] [expr {$lower_top - 1.0}]
    }

    # channel tracks
    ring::track $n_level $n_xs(0,0)
    ring::track $n_level $n_xs(0,2)
    ring::track $n_level [concat $n_xs(1,0) $n_xs(1,1)]
    ring::track $n_level [concat $n_xs(2,1) $n_xs(2,2)]

    # the loop's return runs over the inverters, clear of the channel tracks
    lassign $exits(0) n0_x
    set return_x [lindex [lsort -real $n_xs(0,2)] end]
    ring::wire2 $return_x $n_level [expr {$return_y + 0.15}]
    paint_via via1 $return_x $return_y
    ring::wire2 $n0_x $top $edge
    paint_via via1 $n0_x $return_y
    ring::track $return_y [list $n0_x $return_x]
    for {set k 0} {$k < 3} {incr k} {ring::track $out_level $out_xs($k)}
    ring::track $vss_level $vss_xs
    ring::track $vr_level $vr_xs
    ring::track $vdd_level $vdd_xs

    # gate channel tracks
    set trig_xs {}
    set trigb_xs {}
    for {set k 0} {$k < 3} {incr k} {
        ring::track $icb_level $gate_x(icb,$k)
        lappend trig_xs {*}$gate_x(trig,$k)
        lappend trigb_xs {*}$gate_x(trigb,$k)
    }
    ring::track $trig_level $trig_xs
    ring::track $trigb_level $trigb_xs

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

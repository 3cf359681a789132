# row placement and channel routing
#
# Devices sit in rows, bottoms aligned. Gate and resistor-top stubs leave a row upwards and
# every other stub downwards, into the channel between two rows. A net has a Metal3 track in
# each half channel that it uses, and a net that uses several half channels is joined by a
# vertical Metal4 riser. Stubs are Metal2 and cross other tracks freely, so tracks whose spans
# do not overlap share a level. Rows are drawn once in a scratch cell to learn where every stub lands,
# then the channels are sized and the rows drawn in place.

namespace eval rows {
    variable top_roles {g plus}
    variable track_width 0.2
    variable track_space 0.3
    variable wide_width 0.6
    variable wide_nets {}
    variable margin 0.3
    variable tap_pitch 12.0
    variable riser_pitch 1.0
    variable via_size 0.2
    variable via_overhang 0.05
    variable min_track 0.8
}

proc rows::side {role} {
    variable top_roles
    if {$role in $top_roles} {return top}
    return bottom
}

proc rows::width {net} {
    variable wide_nets
    variable wide_width
    variable track_width
    if {$net in $wide_nets} {return $wide_width}
    return $track_width
}

proc rows::draw_device {device x y bulk} {
    set kind [lindex $device 0]
    set name [lindex $device 1]
    switch -- $kind {
        nmos - pmos {
            lassign [lrange $device 2 4] w l nf
            set nets [lindex $device end]
            set tied [expr {[dict get $nets g] eq [dict get $nets s]}]
            set on_bulk [expr {[dict get $nets s] eq $bulk && [dict get $nets d] eq $bulk}]
            return [mos_draw $kind $name $x $y $w $l $nf $tied $on_bulk]
        }
        cap {
            return [cap_draw $name $x $y [lindex $device 2]]
        }
        rppd {
            lassign [lrange $device 2 3] w l
            return [rppd_draw $name $x $y $w $l]
        }
        ring {
            return [ring_draw $name $x $y]
        }
        default {
            error "rows: unknown device kind '$kind' of $name"
        }
    }
}

proc rows::transistor {device} {
    return [expr {[lindex $device 0] in {nmos pmos}}]
}

proc rows::tap_due {x last_tap} {
    variable tap_pitch
    return [expr {$last_tap eq "" || $x - $last_tap > $tap_pitch}]
}

proc rows::draw_tap {kind name x y} {
    if {$kind eq "nmos"} {
        return [ptap_draw $name $x $y]
    }
    return [ntap_draw $name $x $y]
}

# draws one row at y and returns {top right stubs}, a stub being {net x y side}; in a row of
# transistors, resistors may follow the last transistor, past its end tap and off its well
proc rows::lay_row {row index y} {
    lassign $row kind bulk devices
    set x 0.0
    set top $y
    set left ""
    set stubs {}
    set last_tap ""
    set taps 0
    set well_right ""
    set well_top $y
    foreach device [concat $devices [list end]] {
        set transistor [expr {$device ne "end" && [transistor $device]}]
        if {$kind in {nmos pmos} && $well_right eq "" && (!$transistor || [tap_due $x $last_tap])} {
            set name tap${index}_[incr taps]
            set last_tap $x
            take [draw_tap $kind $name $x $y] [list bulk $bulk] $name $y 1
            set well_top $top
            if {!$transistor} {set well_right $x}
        } elseif {$transistor && $well_right ne ""} {
            error "rows: [lindex $device 1] lies past the end tap of its row"
        }
        if {$device eq "end"} break
        take [draw_device $device $x $y $bulk] [lindex $device end] [lindex $device 1] $y \
            [expr {$kind ne "block"}]
        if {$transistor} {set well_top $top}
    }

    if {$kind eq "pmos"} {
        # one well under the row's transistors, so the taps hold every device
        paint_rect nwell $left $y $well_right $well_top
    }
    return [list $top $x $stubs]
}

# moves the caller past a placed footprint and keeps its stubs; a device in a block row, such
# as the ring, chooses the edge of each stub itself, so only other rows hold roles to their sides
proc rows::take {info nets name y fixed_sides} {
    upvar x x top top left left stubs stubs
    lassign [dict get $info footprint] fx0 fy0 fx1 fy1
    if {abs($fy0 - $y) > 1e-6} {
        error "rows: $name was not placed at the row's bottom"
    }
    if {$left eq ""} {set left $fx0}
    set x $fx1
    set top [expr {max($top, $fy1)}]
    foreach term [dict get $info terms] {
        lassign $term role term_x term_y term_side
        if {![dict exists $nets $role]} {
            error "rows: $name has a terminal '$role' with no net"
        }
        if {$fixed_sides && $term_side ne [side $role]} {
            error "rows: $name's terminal '$role' leaves the $term_side edge"
        }
        lappend stubs [list [dict get $nets $role] $term_x $term_y $term_side]
    }
}

# appends a value to the list under two keys of a nested dict
proc rows::add {name first second value} {
    upvar $name nested
    set list {}
    if {[dict exists $nested $first $second]} {
        set list [dict get $nested $first $second]
    }
    dict set nested $first $second [linsert $list end $value]
}

# first come first served packing of track spans into levels; returns {level ...}
# in the order of spans, each span being {net left right}
proc rows::pack {spans} {
    variable track_space
    variable wide_nets
    set ends {}
    set widths {}
    set levels {}
    foreach span $spans {
        lassign $span net left right
        set width [width $net]
        set chosen -1
        if {$net ni $wide_nets} {
            for {set level 0} {$level < [llength $ends]} {incr level} {
                if {[lindex $widths $level] == $width && [lindex $ends $level] + $track_space <= $left} {
                    set chosen $level
                    break
                }
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
            lappend widths $width
        } else {
            lset ends $chosen $right
        }
        lappend levels $chosen
    }
    return [list $levels $widths]
}

# draws the rows in a scratch cell and returns {heights widths stubs}, a list of each by row;
# the rows lie apart, because the device generators are measured by what lies under their boxes
proc rows::measure {cell rows} {
    set heights {}
    set widths {}
    set stubs {}
    load rows_scratch
    set y 0.0
    set index 0
    foreach row $rows {
        lassign [lay_row $row $index $y] top right row_stubs
        lappend heights [expr {$top - $y}]
        lappend widths $right
        lappend stubs $row_stubs
        set y [expr {$top + 20.0}]
        incr index
    }
    load $cell
    cellname delete rows_scratch
    return [list $heights $widths $stubs]
}

# footprint widths of a tap of the row kind and of each device, drawn apart in a scratch cell;
# devices that differ only by name and nets are drawn once
proc rows::footprint_widths {cell kind bulk devices} {
    load rows_scratch
    set y 0.0
    lassign [dict get [draw_tap $kind tap 0.0 $y] footprint] x0 - x1 top
    set tap [expr {$x1 - $x0}]
    set known {}
    set widths {}
    foreach device $devices {
        set key [lrange $device 2 end-1]
        if {[transistor $device]} {
            set nets [lindex $device end]
            lappend key [dict get $nets g] [dict get $nets s] [dict get $nets d]
        }
        set key [list [lindex $device 0] {*}$key]
        if {![dict exists $known $key]} {
            set y [expr {$top + 20.0}]
            lassign [dict get [draw_device $device 0.0 $y $bulk] footprint] x0 - x1 top
            dict set known $key [expr {$x1 - $x0}]
        }
        lappend widths [dict get $known $key]
    }
    load $cell
    cellname delete rows_scratch
    return [list $tap $widths]
}

# width of a row of transistors and its resistors, by the tap rule of lay_row
proc rows::span {tap transistors resistors} {
    set x 0.0
    set last_tap ""
    foreach width $transistors {
        if {[tap_due $x $last_tap]} {
            set last_tap $x
            set x [expr {$x + $tap}]
        }
        set x [expr {$x + $width}]
    }
    set x [expr {$x + $tap}]
    foreach width $resistors {
        set x [expr {$x + $width}]
    }
    return $x
}

# adds transistors to row index after its own devices, and then to new rows of its kind and
# bulk right above it, each no wider than the widest other row; the resistors end the first of
# these rows that has room for them, or a row of their own; returns the new list of rows
proc rows::pour {cell rows index transistors resistors} {
    lassign [lindex $rows $index] kind bulk own
    lassign [measure $cell [lreplace $rows $index $index]] - widths
    set limit [tcl::mathfunc::max {*}$widths]
    lassign [footprint_widths $cell $kind $bulk [concat $own $transistors $resistors]] tap measured
    set own_count [llength $own]
    set poured_count [llength $transistors]
    set own_widths [lrange $measured 0 [expr {$own_count - 1}]]
    set poured_widths [lrange $measured $own_count [expr {$own_count + $poured_count - 1}]]
    set resistor_widths [lrange $measured [expr {$own_count + $poured_count}] end]

    # a row is {devices widths}; the resistors take the first row only if they fit beside its own
    set filled [list [list $own $own_widths]]
    set resistor_row -1
    if {[span $tap $own_widths $resistor_widths] <= $limit} {set resistor_row 0}
    foreach device $transistors width $poured_widths {
        set last [expr {[llength $filled] - 1}]
        lassign [lindex $filled $last] devices row_widths
        set beside {}
        if {$resistor_row == $last} {set beside $resistor_widths}
        if {[llength $devices] && [span $tap [concat $row_widths $width] $beside] > $limit} {
            lappend filled [list [list $device] [list $width]]
        } else {
            lset filled $last [list [concat $devices [list $device]] [concat $row_widths $width]]
        }
    }
    if {$resistor_row < 0 && [llength $resistors]} {
        set last [expr {[llength $filled] - 1}]
        set resistor_row $last
        if {[span $tap [lindex $filled $last 1] $resistor_widths] > $limit} {
            lappend filled [list {} {}]
            incr resistor_row
        }
    }

    set new_rows {}
    set number 0
    foreach row $filled {
        set devices [lindex $row 0]
        if {$number == $resistor_row} {lappend devices {*}$resistors}
        lappend new_rows [list $kind $bulk $devices]
        incr number
    }
    return [lreplace $rows $index $index {*}$new_rows]
}

# places and routes the rows from y = 0 up in the edit cell; a row is {kind bulk devices}, kind
# nmos, pmos, block (taps and wells of its own, no Metal3 or Metal4) or passive, and a device is
# {nmos|pmos name w l nf nets}, {cap name side nets}, {rppd name w l nets} or {ring name nets};
# returns {tracks bounds}, tracks being a dict of net -> {x0 y0 x1 y1 ...}
proc rows::build {cell rows} {
    variable margin
    variable track_space
    variable via_size
    variable via_overhang
    variable min_track

    set count [llength $rows]
    lassign [measure $cell $rows] heights widths measured
    set width [tcl::mathfunc::max {*}$widths]

    # half channels: 2i below row i, 2i + 1 above it
    set reach {}
    for {set index 0} {$index < $count} {incr index} {
        foreach stub [lindex $measured $index] {
            lassign $stub net x y side
            set half [expr {2 * $index + ($side eq "top" ? 1 : 0)}]
            add reach $net $half $x
        }
    }

    # risers, for nets in more than one half channel
    set risers {}
    set columns {}
    foreach net [lsort [dict keys $reach]] {
        set halves [lsort -integer -unique [dict keys [dict get $reach $net]]]
        if {[llength $halves] < 2} continue
        set xs {}
        foreach half $halves {lappend xs {*}[dict get $reach $net $half]}
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set low [lindex $halves 0]
        set high [lindex $halves end]
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex $rows $index 0] eq "passive" && $low <= 2 * $index && $high >= 2 * $index + 1} {
                error "rows: net $net would need a riser across a row of passives"
            }
        }
        set x [free_column columns $centre $low $high $width]
        dict set risers $net $x
        foreach half $halves {add reach $net $half $x}
    }

    # track spans and levels in each half channel
    set extend [expr {$via_size / 2.0 + $via_overhang}]
    set spans {}
    foreach net [dict keys $reach] {
        foreach half [dict keys [dict get $reach $net]] {
            set xs [dict get $reach $net $half]
            set left [expr {[tcl::mathfunc::min {*}$xs] - $extend}]
            set right [expr {max([tcl::mathfunc::max {*}$xs] + $extend, $left + $min_track)}]
            dict lappend spans $half [list $net $left $right]
        }
    }
    set offsets {}
    set channel_heights {}
    for {set half 0} {$half < 2 * $count} {incr half} {
        set list {}
        if {[dict exists $spans $half]} {
            set list [lsort -real -index 1 [dict get $spans $half]]
        }
        lassign [pack $list] levels level_widths
        set level_y {}
        set y $margin
        foreach level_width $level_widths {
            lappend level_y [expr {$y + $level_width / 2.0}]
            set y [expr {$y + $level_width + $track_space}]
        }
        lappend channel_heights [expr {[llength $level_widths] ? $y - $track_space + $margin : 0.0}]
        foreach span $list level $levels {
            lassign $span net left right
            dict set offsets $half $net [list [lindex $level_y $level] $left $right]
        }
    }

    # rows in place
    set row_y {}
    set y [lindex $channel_heights 0]
    set stubs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend row_y $y
        lassign [lay_row [lindex $rows $index] $index $y] top right row_stubs
        lappend stubs $index $row_stubs
        set y [expr {$top + [lindex $channel_heights [expr {2 * $index + 1}]]}]
        if {$index + 1 < $count} {
            set y [expr {$y + [lindex $channel_heights [expr {2 * $index + 2}]]}]
        }
    }
    set bounds [list 0.0 0.0 $width $y]

    # each half channel starts at the row edge it serves
    set base {}
    for {set index 0} {$index < $count} {incr index} {
        set bottom [lindex $row_y $index]
        lappend base [expr {$bottom - [lindex $channel_heights [expr {2 * $index}]]}] \
            [expr {$bottom + [lindex $heights $index]}]
    }
    set tracks {}
    dict for {half nets} $offsets {
        dict for {net place} $nets {
            lassign $place offset left right
            set track_y [expr {[lindex $base $half] + $offset}]
            set half_width [expr {[width $net] / 2.0}]
            set rect [list $left [expr {$track_y - $half_width}] $right [expr {$track_y + $half_width}]]
            paint_rect metal3 {*}$rect
            dict lappend tracks $net $rect
            dict set offsets $half $net [list $track_y $left $right]
        }
    }

    # stubs down or up to their tracks
    set half_via [expr {$via_size / 2.0}]
    foreach {index row_stubs} $stubs {
        foreach stub $row_stubs {
            lassign $stub net x y side
            set half [expr {2 * $index + ($side eq "top" ? 1 : 0)}]
            set track_y [lindex [dict get $offsets $half $net] 0]
            if {$side eq "top"} {
                set end [expr {$track_y + $half_via + $via_overhang}]
            } else {
                set end [expr {$track_y - $half_via - $via_overhang}]
            }
            paint_rect metal2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
            paint_via via2 $x $track_y
        }
    }

    # risers
    dict for {net x} $risers {
        set ys {}
        foreach half [dict keys [dict get $reach $net]] {
            set track_y [lindex [dict get $offsets $half $net] 0]
            lappend ys $track_y
            paint_via via3 $x $track_y
        }
        paint_rect metal4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - $half_via - $via_overhang}] \
            [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + $half_via + $via_overhang}]
    }
    return [list $tracks $bounds]
}

# the free riser column nearest x for half channels low..high
proc rows::free_column {columns_name x low high width} {
    upvar $columns_name columns
    variable riser_pitch
    set first 0.5
    set count [expr {int(($width - 1.0) / $riser_pitch) + 1}]
    set wanted [expr {int(round(($x - $first) / $riser_pitch))}]
    for {set step 0} {$step < 2 * $count} {incr step} {
        set column [expr {$wanted + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {$column < 0 || $column >= $count} continue
        set clash 0
        if {[dict exists $columns $column]} {
            foreach {used_low used_high} [dict get $columns $column] {
                if {$low <= $used_high && $high >= $used_low} {set clash 1; break}
            }
        }
        if {!$clash} {
            dict lappend columns $column $low $high
            return [expr {$first + $column * $riser_pitch}]
        }
    }
    error "rows: no free riser column for half channels $low to $high"
}

# labels each named net on its first track
proc rows::label_nets {tracks nets} {
    foreach net $nets {
        if {![dict exists $tracks $net]} {error "rows: net $net has no track to label"}
        label_rect $net metal3 {*}[lindex [dict get $tracks $net] 0]
    }
}

# shared drawing helpers; every coordinate is in um

proc um {value} {
    return "${value}um"
}

# the kit's 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# a via drawn 0.2 um square, centred on x y
proc paint_via {layer x y} {
    paint_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# moves the selection by dx dy
proc move_selection {dx dy} {
    if {$dx > 1e-6} {move e [um $dx]} elseif {$dx < -1e-6} {move w [um [expr {-$dx}]]}
    if {$dy > 1e-6} {move n [um $dy]} elseif {$dy < -1e-6} {move s [um [expr {-$dy}]]}
}

proc label_rect {text layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $text c $layer
}

# places a kit device with the lower-left corner of its bounding box at x y and
# returns {instance x0 y0 x1 y1}
proc place_gencell {device instance x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $instance {*}$args
    select cell $instance
    set bounds [box values]
    select clear
    return [list $instance {*}$bounds]
}

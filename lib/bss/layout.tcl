namespace eval bss::layout {}

proc bss::layout::on_grid {value grid} {
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# total width over fingers, which must land on the layout grid
proc bss::layout::finger_width {width fingers grid {minimum 0} {maximum Inf}} {
    if {![string is double -strict $width] || $width <= 0} {
        error "width '$width' is not a positive number"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "finger count '$fingers' is not a positive whole number"
    }
    if {![on_grid $width $grid]} {
        error "width $width um is off the $grid um grid"
    }
    set finger [expr {$width / double($fingers)}]
    if {![on_grid $finger $grid]} {
        error "width $width um over $fingers fingers gives $finger um, off the $grid um grid"
    }
    if {$finger < $minimum - 1e-9 || $finger > $maximum + 1e-9} {
        error "finger width $finger um lies outside $minimum to $maximum um"
    }
    return [format %.6g [expr {round($finger / $grid) * $grid}]]
}

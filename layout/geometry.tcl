# ----------------------------------------------------------------------
# geometry.tcl    Snapped rectangles shared by the layout pieces
# ----------------------------------------------------------------------

namespace eval geometry {
    namespace export snap grid um rect
}

# 5 nm manufacturing grid
proc geometry::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc geometry::grid {value} {
    return [format %.3f [snap $value]]
}

proc geometry::um {value} {
    return [grid $value]um
}

proc geometry::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

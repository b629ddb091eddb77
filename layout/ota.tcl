# ----------------------------------------------------------------------
# ota.tcl    Two-stage Miller OTA drawn from the kit's generators
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

namespace eval ota {
    namespace import ::geometry::*

    # ota_core defaults, read from its subcircuit line
    variable schematic [file normalize \
        [file join [file dirname [info script]] .. cells ota_core.sp]]
    variable defaults {}

    # rows and routing
    variable fold_width     96.0
    variable unit_gap       0.30
    variable tap_reach      0.90
    variable track_pitch    0.80
    variable trunk_pitch    1.60
    variable trunk_width    0.50
    variable supply_width   1.50
    variable row_gap        1.20
    variable well_gap       1.00
    variable rail_height    2.00
    variable pin_width      0.70
    variable pin_top        3.30

    # resistors and capacitors
    variable segment_max    26.0
    variable segment_gap    1.00
    variable group_gap      1.60
    variable cap_gap        3.00
    variable column_gap     3.00

    # trunk slots, p side negative
    variable slots {
        z1     -10   outp   -9   dp     -8   x1     -7   inp    -6
        c1      -5   tail   -4   bias   -3   sink   -2   ocm    -1
        lsense   0
        lgate    1   vcm     2   ctail   3   pc      4   c2      5
        inn      6   x2      7   dn      8   outn    9   z2     10
    }
    variable pin_nets {inp inn dp dn outp outn lsense lgate vcm bias}
}

# ----------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------

proc ota::read_defaults {} {
    variable schematic
    variable defaults
    set handle [open $schematic]
    regsub -all {\n\+} [read $handle] { } text
    close $handle
    if {![regexp -line {^\.subckt ota_core (.*)$} $text -> line]} {
        error "ota: no .subckt ota_core in $schematic"
    }
    foreach word $line {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set defaults $key $value
        }
    }
}
ota::read_defaults

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

proc ota::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack, pads before cuts
proc ota::stack {x y from to} {
    set below {1 0.16 2 0.185 3 0.25 4 0.65}
    set above {2 0.16 3 0.25 4 0.25 5 0.8}
    set cuts  {1 {via1 0.13} 2 {via2 0.14} 3 {via3 0.16} 4 {via4 0.59}}
    for {set level $from} {$level <= $to} {incr level} {
        set half 0.0
        if {$level < $to} { set half [dict get $below $level] }
        if {$level > $from} { set half [expr {max($half, [dict get $above $level])}] }
        square metal$level $x $y $half
    }
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $cuts $level] cut half
        square $cut $x $y $half
    }
}

# ----------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------

# The generator edits, instead of adding, any instance of the same name in
# any loaded cell, so names carry the cell's name. Returns the full name.
proc ota::generate {cell device name settings} {
    load $cell
    box 0 0 0 0
    set p [sky130::${device}_defaults]
    foreach {key value} $settings {
        dict set p $key $value
    }
    set instance ${cell}_$name
    magic::gencell sky130::$device $instance {*}$p
    return $instance
}

# instance to x y, size checked
proc ota::place {name x y width height {flip 0}} {
    select cell $name
    if {$flip} { sideways }
    move to [um $x] [um $y]

    # Move again by the error: move to aligns the drawn box, which is not
    # the abutment box once a MIM unit is flipped.
    lassign [instance list abutment $name] ax0 ay0 ax1 ay1
    set dx [expr {[snap $x] - $ax0 * 0.005}]
    set dy [expr {[snap $y] - $ay0 * 0.005}]
    if {abs($dx) > 0.001} { move [expr {$dx > 0 ? "right" : "left"}] [um [expr {abs($dx)}]] }
    if {abs($dy) > 0.001} { move [expr {$dy > 0 ? "up" : "down"}] [um [expr {abs($dy)}]] }

    lassign [instance list abutment $name] ax0 ay0 ax1 ay1
    set drawn [list [expr {($ax1 - $ax0) * 0.005}] [expr {($ay1 - $ay0) * 0.005}]]
    if {abs([lindex $drawn 0] - $width) > 0.003 || abs([lindex $drawn 1] - $height) > 0.003} {
        error "$name drawn $drawn um, expected $width $height"
    }
}

proc ota::diff_width {nf l} {
    return [expr {$nf * $l + ($nf + 1) * 0.29}]
}

# transistor unit by diffusion corner
# terminals: {net up|down centre width y}
proc ota::mos {cell unit x y} {
    dict with unit {}
    set width [diff_width $nf $l]
    set instance [generate $cell sky130_fd_pr__${type}fet_01v8 $name \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    if {$type eq "n"} {
        place $instance $x [expr {$y - 0.13}] $width [expr {$w + 0.57}]
        set pad_top 0.39
    } else {
        place $instance [expr {$x - 0.18}] [expr {$y - 0.31}] [expr {$width + 0.36}] [expr {$w + 0.81}]
        set pad_top 0.435
    }

    set terminals {}
    for {set k 0} {$k <= $nf} {incr k} {
        set centre [expr {$x + 0.145 + $k * ($l + 0.29)}]
        lappend terminals [list [lindex $strips $k] down $centre 0.23 $y]
    }
    set top [expr {$y + $w + $pad_top}]
    if {$dummy} {
        # dummy strips tied to gates
        set low [expr {$y + $w - min(0.2, $w / 2.0)}]
        rect metal1 [expr {$x + 0.03}] $low [expr {$x + $width - 0.03}] $top
    } else {
        for {set j 0} {$j < $nf} {incr j} {
            set centre [expr {$x + 0.29 + $j * ($l + 0.29) + $l / 2.0}]
            lappend terminals [list $gate up $centre [expr {min(0.30, $l - 0.04)}] $top]
        }
    }
    return $terminals
}

# Poly segment centred on x. The generator draws the body 0.16 um short of
# l and gives that to the heads, so the body spans y to y + l - 0.16.
proc ota::segment {cell name w l x y} {
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set instance [generate $cell $device $name [list l $l guard 0]]
    set body [expr {$l - 0.16}]
    place $instance [expr {$x - $w / 2.0}] [expr {$y - 2.16}] $w [expr {$body + 4.32}]
    set half [expr {$w / 2.0 - 0.05}]
    set top [expr {$y + $body}]
    return [list \
        bottom [list [expr {$x - $half}] [expr {$y - 2.13}] [expr {$x + $half}] [expr {$y - 0.025}]] \
        top    [list [expr {$x - $half}] [expr {$top + 0.025}] [expr {$x + $half}] [expr {$top + 2.13}]]]
}

# MIM unit by plate corner
proc ota::capacitor {cell name w x y flip} {
    set instance [generate $cell sky130_fd_pr__cap_mim_m3_1 $name [list w $w l $w]]
    place $instance [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$w + 0.4}] [expr {$w + 0.4}] $flip
}

# ----------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------

proc ota::nets_of {terminals} {
    set nets {}
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    return $nets
}

# Band of tracks stepping away from base, a stub to each terminal. The
# tracks are only recorded here and painted with the trunks, so each one
# reaches its trunk.
proc ota::band {terminals side base} {
    variable track_pitch
    set step [expr {$side eq "up" ? $track_pitch : -$track_pitch}]
    set level {}
    set k 0
    foreach net [nets_of $terminals] {
        dict set level $net [snap [expr {$base + $k * $step}]]
        incr k
    }
    foreach terminal $terminals {
        lassign $terminal net direction centre width y
        set track [dict get $level $net]
        set half [expr {$width / 2.0}]
        if {$side eq "up"} {
            rect metal1 [expr {$centre - $half}] [expr {$y - 0.05}] [expr {$centre + $half}] [expr {$track + 0.16}]
        } else {
            rect metal1 [expr {$centre - $half}] [expr {$track - 0.16}] [expr {$centre + $half}] [expr {$y + 0.05}]
        }
        stack $centre $track 1 2
        add_track $net $track $centre
    }
    return [expr {$base + ($k - 1) * $step + ($side eq "up" ? 0.2 : -0.2)}]
}

proc ota::add_track {net y x} {
    variable tracks
    set key [list $net $y]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] low high
        dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

proc ota::split_sides {terminals} {
    set lower {}
    set upper {}
    foreach terminal $terminals {
        if {[lindex $terminal 1] eq "down"} { lappend lower $terminal } else { lappend upper $terminal }
    }
    return [list $lower $upper]
}

# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------

proc ota::units_width {units} {
    variable unit_gap
    set total [expr {-$unit_gap}]
    foreach unit $units {
        set total [expr {$total + [diff_width [dict get $unit nf] [dict get $unit l]] + $unit_gap}]
    }
    return $total
}

proc ota::device_row_width {units} {
    variable tap_reach
    return [expr {[units_width $units] + 2 * $tap_reach + 0.6}]
}

# transistor row over a tap strip
proc ota::device_row {cell type units centre bottom tap} {
    variable unit_gap
    variable track_pitch
    variable tap_reach

    set width [units_width $units]
    set x0 [snap [expr {$centre - $width / 2.0}]]
    set left [expr {$x0 - $tap_reach}]
    set right [expr {$x0 + $width + $tap_reach}]

    set nets [list $tap]
    foreach unit $units {
        foreach net [dict get $unit strips] {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    set base [expr {$bottom + 0.2 + ([llength $nets] - 1) * $track_pitch}]
    set tap_y [expr {$base + 0.8}]
    set y [snap [expr {$tap_y + 0.76}]]

    # units
    set terminals {}
    set x $x0
    set top $y
    set pad_top [expr {$type eq "n" ? 0.39 : 0.435}]
    foreach unit $units {
        set terminals [concat $terminals [mos $cell $unit $x $y]]
        set top [expr {max($top, $y + [dict get $unit w] + $pad_top)}]
        set x [expr {$x + [diff_width [dict get $unit nf] [dict get $unit l]] + $unit_gap}]
    }
    load $cell

    # The tap strip runs in li so the metal1 stubs can cross it; mcon and
    # metal1 tie it to the tap net at its two ends.
    set diffusion [expr {$type eq "n" ? "psd" : "nsd"}]
    set contact [expr {$type eq "n" ? "psc" : "nsc"}]
    rect $diffusion $left $tap_y $right [expr {$tap_y + 0.41}]
    rect locali [expr {$left + 0.04}] [expr {$tap_y + 0.12}] [expr {$right - 0.04}] [expr {$tap_y + 0.29}]
    rect $contact [expr {$left + 0.12}] [expr {$tap_y + 0.12}] [expr {$right - 0.12}] [expr {$tap_y + 0.29}]
    set ends {}
    foreach end [list [expr {$left + 0.285}] [expr {$right - 0.285}]] {
        rect metal1 [expr {$end - 0.145}] [expr {$tap_y + 0.06}] [expr {$end + 0.145}] [expr {$tap_y + 0.35}]
        rect mcon [expr {$end - 0.085}] [expr {$tap_y + 0.12}] [expr {$end + 0.085}] [expr {$tap_y + 0.29}]
        lappend ends [list $tap down $end 0.29 [expr {$tap_y + 0.06}]]
    }

    # bands
    lassign [split_sides [concat $ends $terminals]] lower upper
    band $lower down $base
    set row_top [band $upper up [expr {$top + 0.6}]]

    if {$type eq "p"} {
        rect nwell [expr {$left - 0.3}] [expr {$tap_y - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
    }
    return $row_top
}

# ----------------------------------------------------------------------
# Unit sequences
# ----------------------------------------------------------------------

# common-centroid ABBA order
proc ota::interleave {count a b} {
    set order {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend order $a $b $b $a
    }
    if {$count % 2} { lappend order $a $b }
    return $order
}

# two fingers while counts stay even
proc ota::unit_fingers {fingers} {
    return [expr {$fingers % 4 == 0 ? 2 : 1}]
}

proc ota::strips {nf source drain} {
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    return $strips
}

# units with a dummy each end
# kinds: type, then key {w l nf gate source drain}
proc ota::expand {prefix order kinds tie} {
    set type [dict get $kinds type]
    set units {}
    set k 0
    set first [dict get $kinds [lindex $order 0]]
    set last [dict get $kinds [lindex $order end]]
    foreach kind [list $first {*}[lmap key $order {dict get $kinds $key}] $last] {
        lassign $kind w l nf gate source drain
        set dummy [expr {$k == 0 || $k == [llength $order] + 1}]
        if {$dummy} {
            lappend units [dict create name ${prefix}_$k type $type w $w l $l nf 1 \
                gate $tie strips [list $tie $tie] dummy 1]
        } else {
            lappend units [dict create name ${prefix}_$k type $type w $w l $l nf $nf \
                gate $gate strips [strips $nf $source $drain] dummy 0]
        }
        incr k
    }
    return $units
}

# matched pair folded into rows
proc ota::fold {count a b kinds} {
    variable fold_width
    variable unit_gap
    lassign [dict get $kinds $a] w l nf
    set unit [expr {[diff_width $nf $l] + $unit_gap}]
    set dummy [expr {[diff_width 1 $l] + $unit_gap}]
    for {set rows 1} {$rows <= $count} {incr rows} {
        if {$count % $rows} { continue }
        set each [expr {$count / $rows}]
        if {$each % 2 && $each != $count} { continue }
        if {2 * $each * $unit + 2 * $dummy + 3.0 <= $fold_width} { break }
    }
    set orders {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend orders [interleave $each {*}[expr {$r % 2 ? [list $b $a] : [list $a $b]}]]
    }
    return $orders
}

# order split around a centre
proc ota::around {order centre} {
    set half [expr {[llength $order] / 2}]
    return [concat [lrange $order 0 $half-1] $centre [lrange $order $half end]]
}

# ----------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------

# Series segments of one resistor. Round them to 10 nm, as the generator
# centres each body and its halves must stay on the 5 nm grid.
proc ota::segments {length} {
    variable segment_max
    set count [expr {int(ceil($length / $segment_max - 1e-9))}]
    set each [expr {round($length / $count * 100.0) / 100.0}]
    set lengths [lrepeat [expr {$count - 1}] $each]
    lappend lengths [expr {round(($length - $each * ($count - 1)) * 100.0) / 100.0}]
    return $lengths
}

proc ota::resistor_row_width {groups} {
    variable segment_gap
    variable group_gap
    set total 0.0
    foreach group $groups {
        lassign $group name w length
        set count [llength [segments $length]]
        set total [expr {$total + $count * ($w + $segment_gap) - $segment_gap + $group_gap}]
    }
    return $total
}

# one resistor in segments
# group: {name w length first second}
proc ota::resistor_group {cell group x direction y} {
    variable segment_gap
    lassign $group name w length first second
    set heads {}
    set k 0
    foreach l [segments $length] {
        set centre [expr {$x + $direction * $w / 2.0}]
        lappend heads [segment $cell ${name}_$k $w $l $centre $y]
        set x [expr {$x + $direction * ($w + $segment_gap)}]
        incr k
    }
    load $cell

    # series links
    for {set k 0} {$k < [llength $heads] - 1} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        lassign [dict get [lindex $heads $k] $end] ax0 ay0 ax1 ay1
        lassign [dict get [lindex $heads $k+1] $end] bx0 by0 bx1 by1
        rect metal1 [expr {min($ax0, $bx0)}] [expr {max($ay0, $by0)}] \
            [expr {max($ax1, $bx1)}] [expr {min($ay1, $by1)}]
    }

    set terminals {}
    set last_end [expr {[llength $heads] % 2 ? "top" : "bottom"}]
    foreach {head end net} [list [lindex $heads 0] bottom $first [lindex $heads end] $last_end $second] {
        lassign [dict get $head $end] hx0 hy0 hx1 hy1
        set width [expr {min(0.30, $hx1 - $hx0)}]
        set centre [expr {($hx0 + $hx1) / 2.0}]
        if {$end eq "top"} {
            lappend terminals [list $net up $centre $width $hy1]
        } else {
            lappend terminals [list $net down $centre $width $hy0]
        }
    }
    return [list $terminals [expr {$x - $direction * $segment_gap}]]
}

# resistors mirrored about the axis
proc ota::resistor_row {cell groups centre bottom} {
    variable track_pitch
    variable group_gap

    set half [expr {[llength $groups] / 2}]
    set inner [lrange $groups $half end]
    set outer [lreverse [lrange $groups 0 $half-1]]

    set nets {}
    set top_length 0.0
    foreach group $groups {
        lassign $group name w length first second
        set lengths [segments $length]
        lappend nets $first
        if {[llength $lengths] % 2 == 0} { lappend nets $second }
        set top_length [expr {max($top_length, [tcl::mathfunc::max {*}$lengths])}]
    }
    set nets [lsort -unique $nets]
    set base [expr {$bottom + 0.2 + ([llength $nets] - 1) * $track_pitch}]
    set y [snap [expr {$base + 2.93}]]

    set terminals {}
    foreach {side direction} [list $outer -1 $inner 1] {
        set x [expr {$centre + $direction * $group_gap / 2.0}]
        foreach group $side {
            lassign [resistor_group $cell $group $x $direction $y] found x
            set terminals [concat $terminals $found]
            set x [expr {$x + $direction * $group_gap}]
        }
    }

    lassign [split_sides $terminals] lower upper
    band $lower down $base
    set top [expr {$y + $top_length - 0.16 + 2.13}]
    if {[llength $upper] == 0} { return $top }
    return [band $upper up [expr {$top + 0.6}]]
}

# ----------------------------------------------------------------------
# Capacitor columns
# ----------------------------------------------------------------------

# stacked MIM units and their lines
proc ota::capacitor_block {cell name side w count inner top top_net bottom_net} {
    variable cap_gap
    variable lines
    set flip [expr {$side eq "right"}]
    set x0 [expr {$flip ? $inner + 1.66 : $inner - 1.66 - $w}]
    set x1 [expr {$x0 + $w}]
    set plates {}
    for {set k 0} {$k < $count} {incr k} {
        set y0 [snap [expr {$top - ($k + 1) * $w - $k * $cap_gap}]]
        capacitor $cell ${name}_$k $w $x0 $y0 $flip
        lappend plates $y0
    }
    load $cell
    set lowest [lindex $plates end]
    set highest [expr {[lindex $plates 0] + $w}]

    # plate and strip joins
    for {set k 1} {$k < $count} {incr k} {
        rect metal4 [expr {$x0 + 1.0}] [expr {[lindex $plates $k] + $w - 1.0}] \
            [expr {$x1 - 1.0}] [expr {[lindex $plates $k-1] + 1.0}]
    }
    if {$flip} {
        set strip [list [expr {$x0 - 1.64}] [expr {$x0 - 1.16}]]
    } else {
        set strip [list [expr {$x1 + 1.16}] [expr {$x1 + 1.64}]]
    }
    rect metal4 [lindex $strip 0] [expr {$lowest - 0.14}] [lindex $strip 1] [expr {$highest + 0.14}]
    set edge [expr {$flip ? [lindex $strip 1] : [lindex $strip 0]}]
    lappend lines [list $bottom_net 4 [snap [expr {$lowest + $w / 2.0}]] $edge]

    # Reach metal5 from a metal4 tab below the plates: a via4 cannot sit
    # on the MIM contact that covers them.
    set via_x [expr {$flip ? $x0 + 2.0 : $x1 - 2.0}]
    set line_y [snap [expr {$lowest - 1.2}]]
    rect metal4 [expr {$via_x - 0.65}] [expr {$line_y - 0.65}] [expr {$via_x + 0.65}] [expr {$lowest + 1.0}]
    stack $via_x $line_y 4 5
    lappend lines [list $top_net 5 $line_y $via_x]
    return [expr {$lowest - $cap_gap}]
}

# ----------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------

# trunk positions
proc ota::columns {centre} {
    variable slots
    variable trunk_pitch
    variable trunk_width
    variable supply_width
    set columns {}
    dict for {net slot} $slots {
        dict set columns $net [list [expr {$centre + $slot * $trunk_pitch}] $trunk_width]
    }
    set offset [expr {11 * $trunk_pitch + 1.5}]
    foreach net {vss vdd} {
        dict set columns $net [list [expr {$centre - $offset}] $supply_width [expr {$centre + $offset}] $supply_width]
        set offset [expr {$offset + 3.0}]
    }
    return $columns
}

proc ota::columns_width {} {
    variable trunk_pitch
    variable supply_width
    return [expr {2 * (11 * $trunk_pitch + 4.5) + $supply_width}]
}

# trunks and their vias
proc ota::trunks {centre height pins} {
    variable tracks
    variable lines
    variable pin_nets
    variable pin_width
    variable pin_top
    variable rail_height

    set columns [columns $centre]
    set points {}
    dict for {key span} $tracks {
        lassign $key net y
        dict lappend points $net [list $y track]
    }
    foreach line $lines {
        lassign $line net level y
        dict lappend points $net [list $y line$level]
    }
    foreach net $pin_nets {
        dict lappend points $net [list [expr {$pin_top - 0.3}] pin]
    }
    dict lappend points vss [list [expr {$rail_height / 2.0}] rail]
    dict lappend points vdd [list [expr {$height - $rail_height / 2.0}] rail]

    dict for {net found} $points {
        set heights [lmap point $found {lindex $point 0}]
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        foreach {x w} [dict get $columns $net] {
            set half [expr {$w / 2.0}]
            rect metal3 [expr {$x - $half}] [expr {$low - 0.65}] [expr {$x + $half}] [expr {$high + 0.65}]
            foreach point $found {
                lassign $point y kind
                switch $kind {
                    track { stack $x $y 2 3 }
                    line4 { stack $x $y 3 4 }
                    line5 { stack $x $y 3 5 }
                    pin {
                        set x0 [snap [expr {$x - $pin_width / 2.0}]]
                        set x1 [snap [expr {$x + $pin_width / 2.0}]]
                        rect metal2 $x0 0 $x1 $pin_top
                        stack $x $y 2 3
                        dict set pins $net [list [list metal2 $x0 0 $x1 $pin_top]]
                    }
                    rail {
                        rect metal1 [expr {$x - $half}] [expr {$y - 0.6}] [expr {$x + $half}] [expr {$y + 0.6}]
                        rect metal2 [expr {$x - $half}] [expr {$y - 0.6}] [expr {$x + $half}] [expr {$y + 0.6}]
                        rect via1 [expr {$x - $half + 0.05}] [expr {$y - 0.55}] [expr {$x + $half - 0.05}] [expr {$y + 0.55}]
                        rect via2 [expr {$x - $half + 0.07}] [expr {$y - 0.53}] [expr {$x + $half - 0.07}] [expr {$y + 0.53}]
                    }
                }
            }
        }
    }

    # tracks out to trunks
    dict for {key span} $tracks {
        lassign $key net y
        lassign $span low high
        foreach {x w} [dict get $columns $net] {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
        rect metal2 [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$high + 0.25}] [expr {$y + 0.2}]
    }

    # capacitor lines in to trunks
    foreach line $lines {
        lassign $line net level y edge
        set half [expr {$level == 5 ? 0.8 : 0.25}]
        foreach {x w} [dict get $columns $net] {
            rect metal$level [expr {min($edge, $x) - $half}] [expr {$y - $half}] \
                [expr {max($edge, $x) + $half}] [expr {$y + $half}]
        }
    }
    return $pins
}

# ----------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------

# rows from the bottom up
# row: {resistors|n|p content tap space}
# Rows of two matched devices folded into as many rows as fit, each side
# given as {name gate source drain}; the last row keeps a well gap
proc ota::folded_pair {prefix type w l nf first second tie} {
    variable well_gap
    set fingers [unit_fingers $nf]
    set kinds [dict create type $type]
    foreach side [list $first $second] {
        lassign $side name gate source drain
        dict set kinds $name [list [expr {$w / $nf}] $l $fingers $gate $source $drain]
    }
    set rows {}
    set r 0
    foreach order [fold [expr {$nf / $fingers}] [lindex $first 0] [lindex $second 0] $kinds] {
        lappend rows [list $type [expand $prefix[incr r] $order $kinds $tie] $tie 0]
    }
    lset rows end end $well_gap
    return $rows
}

proc ota::plan {settings} {
    variable well_gap
    dict with settings {}
    set rows {}

    # resistors
    set groups [list \
        [list rs1 0.35 100.95 outp ocm] \
        [list rc1 0.35 $common_l x1 lsense] \
        [list rz1 2.85 $null_l x1 z1] \
        [list rl1 $load_resistor_w $load_resistor_l x1 sink] \
        [list rl2 $load_resistor_w $load_resistor_l x2 sink] \
        [list rz2 2.85 $null_l x2 z2] \
        [list rc2 0.35 $common_l x2 lsense] \
        [list rs2 0.35 100.95 outn ocm]]
    lappend rows [list resistors $groups {} 0]

    # CMFB loads
    set kinds [dict create type n \
        mc3 [list 2 1 $cmfb_n c1 vss c1] \
        mc5 [list 2 1 $cmfb_n c1 vss pc] \
        mc4 [list 2 1 $cmfb_n c2 vss c2]]
    lappend rows [list n [expand cmfb_load {mc3 mc5 mc4} $kinds vss] vss 0]

    # first-stage loads about the sink
    set load_fingers [unit_fingers $load_nf]
    set sink_fingers [expr {$sink_nf % 2 ? $sink_nf : 2}]
    set sink_units [expr {$sink_nf / $sink_fingers}]
    set kinds [dict create type n \
        m3  [list [expr {$load_w / $load_nf}] $load_l $load_fingers lgate vss x1] \
        m4  [list [expr {$load_w / $load_nf}] $load_l $load_fingers lgate vss x2] \
        md  [list [expr {$sink_w / $sink_nf}] $load_l $sink_fingers lgate vss sink]]
    set loads [interleave [expr {$load_nf / $load_fingers}] m3 m4]
    set sink [lrepeat $sink_units md]
    if {$sink_units % 2 == 0} {
        set order [around $sink $loads]
    } else {
        set order [around $loads $sink]
    }
    lappend rows [list n [expand load $order $kinds vss] vss 0]

    # second-stage mirrors
    lappend rows {*}[folded_pair mirror n $out_w $out_l $out_nf {m5 x1 vss dp} {m6 x2 vss dn} vss]

    # CMFB pair, dummies on ctail
    set fingers [unit_fingers [expr {2 * $cmfb_n}]]
    set kinds [dict create type p \
        mc1 [list 10 0.5 $fingers ocm ctail c1] \
        mc2 [list 10 0.5 $fingers vcm ctail c2]]
    set order [interleave [expr {2 * $cmfb_n / $fingers}] mc1 mc2]
    lappend rows [list p [expand cmfb_pair $order $kinds ctail] ctail $well_gap]

    # Tie the pair's dummies to tail, the net of their well, not to a
    # supply: p+ at vdd would forward-bias into the tail well.
    lappend rows {*}[folded_pair pair p $pair_w $pair_l $pair_nf {m1 inp tail x1} {m2 inn tail x2} tail]

    # sources about the CMFB diode
    set fingers [unit_fingers $source_nf]
    set kinds [dict create type p \
        m7  [list [expr {$source_w / $source_nf}] $source_l $fingers pc vdd dp] \
        m8  [list [expr {$source_w / $source_nf}] $source_l $fingers pc vdd dn] \
        mc6 [list 8 $source_l $cmfb_n pc vdd pc]]
    set order [around [interleave [expr {$source_nf / $fingers}] m7 m8] mc6]
    lappend rows [list p [expand source $order $kinds vdd] vdd 0]

    # bias mirror about its diode
    set left_tail [expr {$tail_n / 2}]
    set kinds [dict create type p \
        mt_left  [list 8 1 $left_tail bias vdd tail] \
        mt_right [list 8 1 [expr {$tail_n - $left_tail}] bias vdd tail] \
        mct      [list 8 1 $cmfb_n bias vdd ctail] \
        mb       [list 8 1 1 bias vdd bias]]
    lappend rows [list p [expand bias {mt_left mct mb mct mt_right} $kinds vdd] vdd 0]
    return $rows
}

# ----------------------------------------------------------------------
# The OTA
# ----------------------------------------------------------------------

proc ota_draw {cell params} {
    set settings [dict merge $ota::defaults $params]
    dict with settings {}
    set ota::tracks {}
    set ota::lines {}
    set rows [ota::plan $settings]

    # widths
    set middle [ota::columns_width]
    foreach row $rows {
        lassign $row kind content
        if {$kind eq "resistors"} {
            set middle [expr {max($middle, [ota::resistor_row_width $content])}]
        } else {
            set middle [expr {max($middle, [ota::device_row_width $content])}]
        }
    }
    set middle [expr {ceil($middle) + 1.0}]
    set column [expr {max($comp_w, $common_w, 10) + 2.66}]
    set centre [ota::snap [expr {$column + $ota::column_gap + $middle / 2.0}]]
    set width [expr {2 * $centre}]

    load $cell
    select top cell
    erase *

    # rows
    set y [expr {$ota::pin_top + 1.2}]
    foreach row $rows {
        lassign $row kind content tap space
        if {$kind eq "resistors"} {
            set top [ota::resistor_row $cell $content $centre $y]
        } else {
            set top [ota::device_row $cell $kind $content $centre $y $tap]
        }
        set y [expr {$top + $ota::row_gap + $space}]
    }

    # capacitor columns from the top
    set stack [expr {4 * ($comp_w + $ota::cap_gap) + $common_w + 10 + 2 * $ota::cap_gap}]
    set height [ota::snap [expr {max($y - $ota::row_gap + 1.0, $ota::pin_top + 1.2 + $stack) + $ota::rail_height}]]
    set inner [expr {$middle / 2.0 + $ota::column_gap}]
    foreach {side sign suffix drain output} {left -1 1 dp outp right 1 2 dn outn} {
        set edge [expr {$centre + $sign * $inner}]
        set top [expr {$height - $ota::rail_height - 1.0}]
        set top [ota::capacitor_block $cell cc$suffix $side $comp_w 4 $edge $top z$suffix $drain]
        set top [ota::capacitor_block $cell cl$suffix $side $common_w 1 $edge $top lsense x$suffix]
        ota::capacitor_block $cell cs$suffix $side 10 1 $edge $top ocm $output
    }

    # rails
    ota::rect metal1 0 0 $width $ota::rail_height
    ota::rect metal1 0 [expr {$height - $ota::rail_height}] $width $height
    set pins [dict create \
        vss [list [list metal1 0 0 $width $ota::rail_height]] \
        vdd [list [list metal1 0 [expr {$height - $ota::rail_height}] $width $height]]]

    set pins [ota::trunks $centre $height $pins]
    select clear
    return $pins
}

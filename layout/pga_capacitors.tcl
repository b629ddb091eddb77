# ----------------------------------------------------------------------
# pga_capacitors.tcl    Rx2, the MIM array of int2 and mode switches
# ----------------------------------------------------------------------
# Rx2 and its fast switches lie at the bottom, the MIM array of Cx2a and
# Cx2b with its switch strip above them, and the pull-downs top left.

source [file join [file dirname [file normalize [info script]]] resistors.tcl]
source [file join [file dirname [file normalize [info script]]] capacitors.tcl]

namespace eval pga_capacitors {
    namespace import ::geometry::*

    # ------------------------------------------------------------------
    # MIM array
    # ------------------------------------------------------------------

    # Rows from the top, each the mirror of another through the centre,
    # so each capacitor of either side has its centroid there.
    variable mim_array {
        plan {
            {P N P N P N P}
            {N P a A N P N}
            {N P N A a P N}
            {P N P N P N P}
        }
        unit_kinds {
            A    xcx2ap   29.13   s6p   o6n
            a    xcx2an   29.13   s6n   o6p
            P    xcx2bp   29.13   cxbp  o6n
            N    xcx2bn   29.13   cxbn  o6p
        }
        stubs {
            0    0   0   3.0
            1    1   1   3.0
            2    2   2   3.0
            3    3   3   3.0
        }
        slots {
            0    {cxbp 1 o6n 2 o6p 3 cxbn 4}
            1    {cxbp 0 s6p 1 o6n 2 o6p 3 s6n 4 cxbn 5}
            2    {cxbp 0 s6p 1 o6n 2 o6p 3 s6n 4 cxbn 5}
            3    {cxbp 1 o6n 2 o6p 3 cxbn 4}
        }
        trunks_left    {cxbp s6p o6n}
        trunks_right   {cxbn s6n o6p}
        rows           4
        columns        7
        integrator     2
        summing        s6
        output         o6
        unit_large     29.13
        pitch_x        32.5
        pitch_y        37.92
        column_first   21.765
        row_first      14.765
    }

    # The range switch of int2 is 4.48 um wide, the int1 switch scaled by
    # Cx2b/Cx1b, so its gate contact and ring stand 0.56 um further out.
    # The other devices are those of the biquad.
    #                 type  width  length  diffusion  gate   ring
    variable devices {
        switch       {nfet  4.48   0.15    -0.155     2.475  2.955}
    }

    # ------------------------------------------------------------------
    # Rx2, forty 0.35 um segments a side in rows p n n p
    # ------------------------------------------------------------------

    variable segments     40
    variable thin         0.35
    variable thin_pitch   0.83
    variable heads        4.16
    variable head         2.16
    variable band         0.5
    variable clear        0.6
    variable pitch        1.0
    variable edge         0.9
    variable thin_stub    0.15

    # Links above Rx2's ring, the MIM array above them, and the array's
    # left edge clear of the output lanes
    variable link_first   1.2
    variable array_gap    4.0
    variable array_left   3.5

    # Fast switches and pull-downs left of the output lanes, the fast line
    # outside the pull-downs' gate line, and where it turns from metal1 to
    # metal2 on its way up
    variable switch_x     -1.5
    variable down_line    -3.5
    variable fast_line    -4.7
    variable fast_turn    0.5
}

# ----------------------------------------------------------------------
# Rx2
# ----------------------------------------------------------------------
# Segment length and fast switch tap from the schematic, so the two
# cannot part.

proc pga_capacitors::schematic {} {
    return [file join $::root cells pga_network.sp]
}

proc pga_capacitors::segment_length {} {
    set file [open [schematic]]
    set text [read $file]
    close $file
    if {![regexp -line {^xrx2p_1\s.*\sl=(\S+)} $text -> length]} {
        error "pga_capacitors: no segment xrx2p_1 in cells/pga_network.sp"
    }
    return $length
}

# Draws Rx2 and its fast switches into cell with the ring's lower-left
# corner at 0 0. Returns the lanes of the chain ends, the ring's right
# edge and its top, and the level of the fast switches' gate line.
proc pga_capacitors::rx2 {cell} {
    variable segments
    variable thin
    variable thin_pitch
    variable heads
    variable head
    variable band
    variable clear
    variable pitch
    variable edge
    variable thin_stub
    variable switch_x
    variable fast_line
    namespace upvar ::resistors vias vias
    set vias {}
    set length [segment_length]
    set count [expr {2 * $segments}]

    # x
    foreach {net k} {outp 0 outn 1 s6n 2 s6p 3} {
        set lane($net) [expr {$band + $edge + $k * $pitch}]
    }
    set x_jump_n   [expr {$lane(s6p) + $pitch}]
    set x_thin     [expr {$x_jump_n + $edge}]
    set x_thin_end [expr {$x_thin + $length + $heads}]
    set x_jump_p   [expr {$x_thin_end + $edge}]
    set x_right    [expr {$x_jump_p + $edge + $band}]

    # y
    set y_thin [expr {$band + $clear}]
    set y_ring [expr {$y_thin + ($count + 1) * $thin_pitch + $thin + $clear}]
    for {set i -1} {$i <= $count} {incr i} {
        set row($i) [expr {$y_thin + ($i + 1) * $thin_pitch + $thin / 2.0}]
    }

    resistors::strips $cell XRX2 $thin $length [expr {$count + 2}] $x_thin $y_thin
    load $cell
    resistors::tap_ring 0 0 $x_right [expr {$y_ring + $band}] $band {s n w e}

    # Right end joins p rows 4k and 4k+3 and bridges n rows, the left end
    # the reverse, so each side snakes from the left end back to it.
    set left_head  [expr {$x_thin + 1.0}]
    set right_head [expr {$x_thin_end - 1.0}]
    for {set k 0} {$k < $segments / 2} {incr k} {
        resistors::jump $right_head $x_jump_p \
            $row([expr {4 * $k}]) $row([expr {4 * $k + 3}]) $thin_stub
        resistors::bridge [expr {$x_thin_end - $head}] \
            $row([expr {4 * $k + 1}]) $row([expr {4 * $k + 2}]) 0.125
    }
    for {set k 0} {$k < $segments / 2 - 1} {incr k} {
        resistors::jump $left_head $x_jump_n \
            $row([expr {4 * $k + 2}]) $row([expr {4 * $k + 5}]) $thin_stub
        resistors::bridge $x_thin \
            $row([expr {4 * $k + 3}]) $row([expr {4 * $k + 4}]) 0.125
    }

    # Chain ends onto their lanes
    foreach {net i} [list outp 0 outn 1 s6n [expr {$count - 2}] s6p [expr {$count - 1}]] {
        resistors::stub $left_head $lane($net) $row($i) $thin_stub
        set start($net) [expr {$row($i) - 0.16}]
    }

    # Dummy rows to the ring
    foreach {i ring_y overlap} [list \
            -1     [expr {$band / 2.0}]           0.125 \
            $count [expr {$y_ring + $band / 2.0}] -0.125] {
        foreach x [list $x_thin [expr {$x_thin_end - $head}]] {
            resistors::rect metal1 [expr {$x + 0.2}] [expr {$row($i) + $overlap}] \
                [expr {$x + 1.9}] $ring_y
        }
    }

    set m [resistors::fast_tap [schematic] xmfast2p]
    set axis [resistors::fast_switches $cell 2 $m [array get row] [array get lane] \
        $left_head [expr {$lane(s6n) - 0.5}] $switch_x $fast_line [expr {$band / 2.0}]]
    resistors::place_vias
    return [list [array get lane] [array get start] $x_right [expr {$y_ring + $band}] $axis]
}

# ----------------------------------------------------------------------
# Fast line
# ----------------------------------------------------------------------
# The fast switches' gate line from their axis up to the top, in metal1
# and then in metal2: either alone would take their two small gates past
# the antenna limit.

proc pga_capacitors::fast_line {axis top} {
    variable fast_line
    variable fast_turn
    set turn [expr {$axis + $fast_turn * ($top - $axis)}]
    capacitors::via_stack $fast_line $axis 1 2
    rect metal1 [expr {$fast_line - 0.3}] $axis [expr {$fast_line + 0.3}] $turn
    capacitors::via_stack $fast_line $turn 1 2
    resistors::run $fast_line $turn $top
}

# ----------------------------------------------------------------------
# Output pull-downs
# ----------------------------------------------------------------------
# A mirrored pair left of the output lanes at the top of the piece. Each
# drain runs out to its lane in metal3 and on over the other lane, and
# each source and guard ring to a vss line on the left, which joins the
# strip's vss bus, given as {left bottom top}.

proc pga_capacitors::pull_downs {cell lanes x axis gate_x bus} {
    lassign $bus bus_left bus_bottom bus_top
    lassign [capacitors::mirrored_pair $cell pull_down {xmdownp xmdownn} $x $axis $gate_x] \
        y_p y_n
    set vss_x [expr {$x - 1.4}]
    set end [expr {[dict get $lanes outn] + 0.25}]
    foreach side {p n} y [list $y_p $y_n] direction {1 -1} {
        set level [capacitors::diffusion pull_down $y $direction]
        set start [capacitors::stripe_out pull_down $x $level 1]
        rect metal3 $start [expr {$level - 0.2}] $end [expr {$level + 0.2}]
        capacitors::via_stack [dict get $lanes out$side] $level 2 3
        capacitors::side_tie pull_down $x $y -1 $direction
        rect metal1 [expr {$vss_x - 0.15}] [expr {$level - 0.15}] [expr {$x - 0.9}] \
            [expr {$level + 0.15}]
    }
    rect metal1 [expr {$vss_x - 0.15}] $bus_bottom [expr {$vss_x + 0.15}] \
        [expr {[capacitors::diffusion pull_down $y_n -1] + 0.15}]
    rect metal1 [expr {$vss_x - 0.15}] $bus_bottom $bus_left $bus_top
}

# ----------------------------------------------------------------------
# Piece
# ----------------------------------------------------------------------

# A pin as {layer llx lly urx ury} on the grid
proc pga_capacitors::pin {layer x1 y1 x2 y2} {
    return [list $layer [grid $x1] [grid $y1] [grid $x2] [grid $y2]]
}

proc pga_capacitors_draw {cell} {
    namespace upvar pga_capacitors mim_array mim_array devices devices \
        link_first link_first array_gap array_gap array_left array_left \
        switch_x switch_x down_line down_line fast_line fast_line
    set mim ${cell}_mim

    # MIM array in a cell of its own
    capacitors::configure [dict merge $mim_array \
        [list devices [dict merge $capacitors::devices $devices]]]
    set mim_pins [capacitors_draw $mim]
    load $mim
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set scale [cif scale out]
    set mim_left   [expr {$bx1 * $scale}]
    set mim_bottom [expr {$by1 * $scale}]
    set mim_top    [expr {$by2 * $scale}]

    # Rx2
    load $cell
    select top cell
    erase *
    lassign [pga_capacitors::rx2 $cell] lanes starts rx_right rx_top fast_axis
    set link_p [expr {$rx_top + $link_first}]
    set link_n [expr {$link_p + 1.0}]
    set x [expr {$array_left - $mim_left}]
    set y [expr {$link_n + $array_gap - $mim_bottom}]
    load $cell
    box 0 0 0 0
    getcell $mim child 0 0 parent [geometry::um $x] [geometry::um $y]
    select clear
    load $cell
    set top [expr {$y + $mim_top}]

    # Pins of the array, moved
    set pins [dict create]
    dict for {net rectangles} $mim_pins {
        foreach rectangle $rectangles {
            lassign $rectangle layer x1 y1 x2 y2
            dict lappend pins $net [pga_capacitors::pin $layer [expr {$x1 + $x}] [expr {$y1 + $y}] \
                                        [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
    }

    # Output lanes up past the array to pins on the top edge
    foreach net {outp outn} {
        set lane [dict get $lanes $net]
        resistors::run $lane [dict get $starts $net] $top
        dict set pins $net [list [pga_capacitors::pin metal2 [expr {$lane - 0.3}] [expr {$top - 3.0}] \
                                      [expr {$lane + 0.3}] $top]]
    }

    # Summing nodes. Both links run side by side to the s6n trunk, so the
    # two wires are equally long; each trunk comes down to its link.
    set far [expr {[capacitors::trunk s6n] + $x}]
    foreach {net link} [list s6p $link_p s6n $link_n] {
        set lane [dict get $lanes $net]
        resistors::run $lane [dict get $starts $net] [expr {$link + 0.16}]
        resistors::rect metal2 [expr {$lane - 0.3}] [expr {$link - 0.2}] \
            [expr {$far + 0.4}] [expr {$link + 0.2}]
        set trunk_x [expr {[capacitors::trunk $net] + $x}]
        set reach [expr {$y + [capacitors::slot 1 $net]}]
        resistors::rect metal3 [expr {$trunk_x - 0.4}] [expr {$link - 0.3}] \
            [expr {$trunk_x + 0.4}] $reach
        capacitors::via_stack $trunk_x $link 2 3
    }

    # Rx2's ring up into the bottom plate of the middle dummy of the
    # array's bottom row
    set ground_x [expr {$x + [capacitors::column 3]}]
    set ground_y [expr {$y + [capacitors::row -1]}]
    set ring_y [expr {$rx_top - $pga_capacitors::band / 2.0}]
    if {$ground_x > $rx_right - 2.0} {error "pga_capacitors: Rx2 ends before its ground strap"}
    resistors::rect metal3 [expr {$ground_x - 0.5}] [expr {$ring_y - 0.3}] \
        [expr {$ground_x + 0.5}] $ground_y
    capacitors::via_stack $ground_x $ring_y 1 3

    # Fast line
    pga_capacitors::fast_line $fast_axis $top

    # Output pull-downs on the strip's vss bus
    lassign $capacitors::vss_bus bus_left bus_bottom bus_right bus_top
    set down_axis [expr {$y + ($bus_bottom + $bus_top) / 2.0 + $capacitors::pair_rail}]
    pga_capacitors::pull_downs $cell $lanes $switch_x $down_axis $down_line \
        [list [expr {$x + $bus_left}] [expr {$y + $bus_bottom}] [expr {$y + $bus_top}]]
    resistors::run $down_line $down_axis $top

    # Pins of both lines
    foreach {net line} [list fast $fast_line pd $down_line] {
        dict set pins $net [list [pga_capacitors::pin metal2 [expr {$line - 0.3}] \
                                      [expr {$top - 3.0}] [expr {$line + 0.3}] $top]]
    }

    select clear
    return $pins
}

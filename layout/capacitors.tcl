# ----------------------------------------------------------------------
# capacitors.tcl    MIM arrays and mode switches of the biquad network
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

namespace eval capacitors {
    namespace import ::geometry::*

    # ------------------------------------------------------------------
    # Array plan
    # ------------------------------------------------------------------

    # Rows from the top; every unit pairs with its mirror through the
    # centre, so each capacitor of either side has its centroid there.
    variable plan {
        {N P N P N P}
        {P N P N P N}
        {X A b a B x}
        {x B a b A X}
        {N P N P N P}
        {P N P N P N}
    }

    #           instance  size   top   bottom
    variable unit_kinds {
        A       xc1p      23.8   s1p   o1n
        a       xc1n      23.8   s1n   o1p
        B       xc2p      23.8   s2p   outn
        b       xc2n      23.8   s2n   outp
        X       xcx1ap    25.21  s3p   o3n
        x       xcx1an    25.21  s3n   o3p
        P       xcx1bp    25.21  cxbp  o3n
        N       xcx1bn    25.21  cxbn  o3p
    }

    # Channel k runs between rows k-1 and k, counted from the bottom.
    #           top channel  bottom channel  bottom stub offset
    variable stubs {
        0       0            0               3.0
        1       1            1               3.0
        2       2            3               3.0
        3       4            3               7.0
        4       5            5               3.0
        5       6            6               3.0
    }

    variable slots_switch  {cxbp 1 o3n 2 o3p 3 cxbn 4}
    variable slots_top     {s3p 0 s1p 1 s2p 2 s2n 3 s1n 4 s3n 5}
    variable slots_bottom  {o3n 0 o1n 1 outn 2 outp 3 o1p 4 o3p 5}
    variable slots [dict create \
        0 $slots_switch  1 $slots_switch  2 $slots_top  3 $slots_bottom \
        4 $slots_top     5 $slots_switch  6 $slots_switch]

    # Innermost trunk first
    variable trunks_left   {cxbp s3p s1p s2p o1n outn o3n}
    variable trunks_right  {cxbn s3n s1n s2n o1p outp o3p}

    # Active array, and the integrator whose switches sit above it
    variable rows          6
    variable columns       6
    variable integrator    1
    variable summing       s3
    variable output        o3

    # ------------------------------------------------------------------
    # Dimensions in um
    # ------------------------------------------------------------------

    variable pitch_x       28.5
    variable pitch_y       34.0
    variable unit_large    25.21
    variable column_first  25.505
    variable row_first     12.805
    variable slot_first    2.02
    variable slot_pitch    0.95
    variable track_width   0.4
    variable stub_width    1.0
    variable top_stub      -6.0
    variable trunk_gap     2.5
    variable trunk_width   0.8
    variable trunk_pitch   1.6
    variable strip_gap     2.0
    variable loop_offset   4.0
    variable loop_rise     1.6
    variable pair_pitch    2.2
    variable pair_rail     2.9

    # Where the kit's generator puts the diffusion centre, the top of the
    # gate contact and the guard ring, from the ring centre, with botc 0.
    # The stripes of a longer device lie (length - 0.15) / 2 further out.
    #                     type  width  length  diffusion  gate   ring
    variable devices {
        switch           {nfet  3.36   0.15    -0.155     1.915  2.395}
        hold             {nfet  0.42   0.15    -0.155     0.445  0.925}
        loop             {nfet  0.84   0.15    -0.155     0.655  1.135}
        inverter_n       {nfet  0.42   0.15    -0.155     0.445  0.925}
        inverter_p       {pfet  0.84   0.15    -0.18      0.675  1.16}
        loop_inverter_p  {pfet  0.84   0.5     -0.18      0.675  1.16}
        fast             {nfet  0.42   0.5     -0.155     0.445  0.925}
        pull_down        {nfet  0.42   0.15    -0.155     0.445  0.925}
    }

    # vss bus of the switch strip as {x1 y1 x2 y2}, once drawn
    variable vss_bus       {}
}

# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------
# Another stage draws its own MIM array with this piece by setting the
# plan, the unit kinds, the channels, the trunks and the dimensions
# above before capacitors_draw. Unknown names are refused.

proc capacitors::configure {settings} {
    dict for {name value} $settings {
        if {![info exists ::capacitors::$name]} {
            error "capacitors: no setting $name"
        }
        set ::capacitors::$name $value
    }
}

# ----------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------

proc capacitors::lookup {table columns key} {
    for {set index 0} {$index < [llength $table]} {incr index $columns} {
        if {[lindex $table $index] eq $key} {
            return [lrange $table [expr {$index + 1}] [expr {$index + $columns - 1}]]
        }
    }
    error "no entry $key"
}

# Paints a pin and returns it as {layer llx lly urx ury}
proc capacitors::pin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {lappend corners [grid $value]}
    return [list $layer {*}$corners]
}

proc capacitors::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Stacked vias from metal level bottom to metal level top
proc capacitors::via_stack {x y bottom top {width 0.4} {height 0.4}} {
    for {set level $bottom} {$level <= $top} {incr level} {
        centred metal$level $x $y [expr {$width + 0.1}] [expr {$height + 0.1}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        centred via$level $x $y $width $height
    }
}

# Moves an instance so that the centre of its generator box lands on x y
proc capacitors::place {name x y} {
    select cell $name
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    set dx [expr {round($x * 200.0) - ($ax1 + $ax2) / 2}]
    set dy [expr {round($y * 200.0) - ($ay1 + $ay2) / 2}]
    # Move in one step: a move in x and then in y can set a unit down on
    # an identical one for a moment, and Magic then deletes it.
    move ${dx}i ${dy}i
    select clear
}

proc capacitors::mim {cell name size x y} {
    load $cell
    box 0 0 0 0
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w $size
    dict set parameters l $size
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$parameters
    load $cell
    place $name $x $y
}

# A device drawn upside down (direction -1) has its gate contact below.
proc capacitors::mos {cell kind name x y {direction 1}} {
    set type [field $kind type]
    load $cell
    box 0 0 0 0
    set parameters [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set parameters w [field $kind width]
    dict set parameters l [field $kind length]
    dict set parameters botc 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$parameters
    load $cell
    if {$direction < 0} {
        select cell $name
        upsidedown
    }
    place $name $x $y
}

# ----------------------------------------------------------------------
# Transistor terminals
# ----------------------------------------------------------------------
# Offsets are those of the devices table, negated for a device drawn
# upside down (direction -1).

proc capacitors::field {kind name} {
    variable devices
    set index [lsearch {type width length diffusion gate ring} $name]
    return [lindex [dict get $devices $kind] $index]
}

proc capacitors::spread {kind} {
    return [expr {([field $kind length] - 0.15) / 2.0}]
}

# Via1 on the stripe on the sign side of a device centred at x, widened
# away from the gate because the stripes stand only 0.21 um apart.
proc capacitors::stripe_via {kind x y sign} {
    set x [expr {$x + $sign * [spread $kind]}]
    rect metal1 [expr {$x + $sign * 0.105}] [expr {$y - 0.16}] \
        [expr {$x + $sign * 0.395}] [expr {$y + 0.16}]
    rect metal2 [expr {$x + $sign * 0.075}] [expr {$y - 0.16}] \
        [expr {$x + $sign * 0.395}] [expr {$y + 0.16}]
    rect via1 [expr {$x + $sign * 0.105}] [expr {$y - 0.13}] \
        [expr {$x + $sign * 0.365}] [expr {$y + 0.13}]
}

# The stripe on the sign side out in metal2 to a metal3 pad at reach from
# the centre. Returns the pad's x.
proc capacitors::stripe_out {kind x y sign {reach 1.3}} {
    stripe_via $kind $x $y $sign
    set pad [expr {$x + $sign * $reach}]
    rect metal2 [expr {$x + $sign * (0.2 + [spread $kind])}] [expr {$y - 0.16}] $pad \
        [expr {$y + 0.16}]
    via_stack $pad $y 2 3
    return $pad
}

proc capacitors::gate_via {kind x y {direction 1}} {
    set level [expr {$y + $direction * ([field $kind gate] + 0.185)}]
    via_stack $x $level 1 2
    return $level
}

proc capacitors::diffusion {kind y {direction 1}} {
    return [expr {$y + $direction * [field $kind diffusion]}]
}

# Ties the outer side of a guard ring, below the device or above it when
# upside down, to a metal1 rail
proc capacitors::ring_tie {kind x y rail {direction 1}} {
    set centre [expr {$y - $direction * ([field $kind ring] - 0.085)}]
    centred mcon $x $centre 0.17 0.17
    rect metal1 [expr {$x - 0.145}] $rail [expr {$x + 0.145}] \
        [expr {$centre + $direction * 0.115}]
}

# Ties a stripe to the side of its guard ring
proc capacitors::side_tie {kind x y sign {direction 1}} {
    set level [diffusion $kind $y $direction]
    set x [expr {$x + $sign * [spread $kind]}]
    centred mcon [expr {$x + $sign * 0.79}] $level 0.17 0.17
    rect metal1 [expr {$x + $sign * 0.105}] [expr {$level - 0.15}] \
        [expr {$x + $sign * 0.935}] [expr {$level + 0.15}]
}

# ----------------------------------------------------------------------
# Array geometry
# ----------------------------------------------------------------------

proc capacitors::column {index} {
    variable pitch_x
    variable column_first
    return [expr {$column_first + ($index + 1) * $pitch_x}]
}

proc capacitors::row {index} {
    variable pitch_y
    variable row_first
    return [expr {$row_first + ($index + 1) * $pitch_y}]
}

proc capacitors::slot {channel net} {
    variable slots
    variable unit_large
    variable slot_first
    variable slot_pitch
    set index [dict get $slots $channel $net]
    set edge [expr {[row [expr {$channel - 1}]] + $unit_large / 2.0}]
    return [expr {$edge + $slot_first + $index * $slot_pitch}]
}

proc capacitors::trunk {net} {
    variable trunks_left
    variable trunks_right
    variable unit_large
    variable trunk_gap
    variable trunk_width
    variable trunk_pitch
    set index [lsearch $trunks_left $net]
    set offset [expr {$unit_large / 2.0 + $trunk_gap + $trunk_width / 2.0}]
    if {$index >= 0} {
        return [expr {[column -1] - $offset - $index * $trunk_pitch}]
    }
    variable columns
    set index [lsearch $trunks_right $net]
    return [expr {[column $columns] + $offset + $index * $trunk_pitch}]
}

# A stub runs from a plate into its channel, ending on the slot of its net
proc capacitors::stub {layer x y_from channel net} {
    variable stub_width
    set level [slot $channel $net]
    if {$level < $y_from} {
        set end [expr {$level - 0.3}]
    } else {
        set end [expr {$level + 0.3}]
    }
    rect $layer [expr {$x - $stub_width / 2.0}] $y_from \
        [expr {$x + $stub_width / 2.0}] $end
    if {$layer eq "metal4"} {
        via_stack $x $level 2 4
    } else {
        via_stack $x $level 2 3
    }
}

proc capacitors::active_unit {cell symbol row_index column_index count} {
    variable unit_kinds
    variable stubs
    variable top_stub
    lassign [lookup $unit_kinds 5 $symbol] prefix size top bottom
    lassign [lookup $stubs 4 $row_index] top_channel bottom_channel offset
    set x [column $column_index]
    set y [row $row_index]
    set half [expr {$size / 2.0}]
    mim $cell ${prefix}_$count $size $x $y

    # Top plate stub in metal4, bottom plate stub in metal3
    if {$top_channel > $row_index} {
        set start [expr {$y + $half - 0.5}]
    } else {
        set start [expr {$y - $half + 0.5}]
    }
    stub metal4 [expr {$x + $top_stub}] $start $top_channel $top
    if {$bottom_channel > $row_index} {
        set start [expr {$y + $half + 0.1}]
    } else {
        set start [expr {$y - $half - 0.1}]
    }
    stub metal3 [expr {$x + $offset}] $start $bottom_channel $bottom
}

proc capacitors::dummy_unit {cell row_index column_index} {
    variable unit_large
    set x [column $column_index]
    set y [row $row_index]
    set half [expr {$unit_large / 2.0}]
    mim $cell dummy_${row_index}_$column_index $unit_large $x $y

    # Top plate onto the bottom plate contact strip
    rect metal4 [expr {$x + $half - 1.0}] [expr {$y - 2.0}] \
        [expr {$x + $half + 1.2}] [expr {$y + 2.0}]
}

# ----------------------------------------------------------------------
# Range switch, one side
# ----------------------------------------------------------------------

# sign is -1 where the trunks lie to the left, +1 where they lie right.
# Returns the level of the summing node's hop to its trunk.
proc capacitors::range_switch {cell side sign x y buses} {
    variable integrator
    variable summing
    set switch_x $x
    set hold_x [expr {$x - 3.0 * $sign}]
    mos $cell switch xmcx$integrator$side $switch_x $y
    mos $cell hold xmhold$integrator$side $hold_x $y
    set middle [diffusion switch $y]

    # Summing node from the outer stripe of the switch
    set hop [expr {$y + 0.8}]
    set trunk_x [trunk $summing$side]
    stripe_via switch $switch_x $hop $sign
    rect metal2 [expr {$switch_x + $sign * 0.2}] [expr {$hop - 0.2}] \
        $trunk_x [expr {$hop + 0.2}]
    via_stack $trunk_x $hop 2 3

    # Free plate of Cx1b
    rect metal1 [expr {$switch_x - $sign * 0.105}] [expr {$middle - 0.15}] \
        [expr {$hold_x + $sign * 0.105}] [expr {$middle + 0.15}]
    set joint [expr {($switch_x + $hold_x) / 2.0}]
    via_stack $joint $middle 1 3
    set trunk_x [trunk cxb$side]
    rect metal3 $trunk_x [expr {$middle - 0.2}] $joint [expr {$middle + 0.2}]

    # Gates and vcm up to their buses
    set level [gate_via switch $switch_x $y]
    riser $switch_x $level [dict get $buses rng_b]
    set level [gate_via hold $hold_x $y]
    riser $hold_x $level [dict get $buses rng]
    set level [diffusion hold $y]
    set riser_x [expr {$hold_x - $sign * 1.2}]
    stripe_via hold $hold_x $level [expr {-$sign}]
    rect metal2 [expr {$hold_x - $sign * 0.2}] [expr {$level - 0.2}] \
        $riser_x [expr {$level + 0.2}]
    riser $riser_x $level [dict get $buses vcm]

    # Guard rings to vss
    set rail [lindex [dict get $buses vss] 0]
    ring_tie switch $switch_x $y $rail
    ring_tie hold $hold_x $y $rail
    return $hop
}

# ----------------------------------------------------------------------
# Loop switch, one side
# ----------------------------------------------------------------------
# It stands outside the range switch, above the hop of the summing node,
# and shorts that node to the output of the other side, whose trunk lies
# on the same side of the array.

proc capacitors::loop_switch {cell side sign x y hop buses} {
    variable integrator
    variable output
    set other [expr {$side eq "p" ? "n" : "p"}]
    mos $cell loop xmloop$integrator$side $x $y
    set level [diffusion loop $y]

    # Summing node from the inner stripe down to the hop
    stripe_via loop $x $level [expr {-$sign}]
    rect metal2 [expr {$x - $sign * 0.075}] $hop [expr {$x - $sign * 0.395}] $level

    # Output of the other side from the outer stripe to its trunk
    set trunk_x [trunk $output$other]
    stripe_via loop $x $level $sign
    rect metal2 [expr {$x + $sign * 0.2}] [expr {$level - 0.2}] \
        $trunk_x [expr {$level + 0.2}]
    via_stack $trunk_x $level 2 3

    # Gate to its bus, guard ring to vss
    set gate [gate_via loop $x $y]
    riser $x $gate [dict get $buses dcoc_b]
    ring_tie loop $x $y [lindex [dict get $buses vss] 0]
}

# ----------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------
# The nfet at n_x and the pfet at p_x, their gates joined at the nfet's
# gate via, the output up from between them to its bus, and the pfet's
# outer stripe out to the vdd via at supply_x. Returns the gate level.

proc capacitors::inverter {cell name kind_p n_x p_x y buses output supply_x} {
    set sign [expr {$p_x > $n_x ? 1 : -1}]
    set spread [spread $kind_p]
    mos $cell inverter_n ${name}_n $n_x $y
    mos $cell $kind_p ${name}_p $p_x $y
    load $cell

    # Output
    set middle [diffusion inverter_n $y]
    set joint [expr {($n_x + $p_x) / 2.0}]
    rect metal1 [expr {$n_x + $sign * 0.105}] [expr {$middle - 0.15}] \
        [expr {$p_x - $sign * (0.105 + $spread)}] [expr {$middle + 0.15}]
    via_stack $joint $middle 1 2
    riser $joint $middle [dict get $buses $output]

    # Input
    set gate [gate_via inverter_n $n_x $y]
    rect metal1 $n_x [expr {$gate - 0.1}] $p_x [expr {$gate + 0.2}]

    # Supplies
    ring_tie inverter_n $n_x $y [lindex [dict get $buses vss] 0]
    side_tie inverter_n $n_x $y [expr {-$sign}]
    side_tie $kind_p $p_x $y $sign
    set supply [diffusion $kind_p $y]
    rect metal1 [expr {$p_x + $sign * (0.105 + $spread)}] [expr {$supply - 0.15}] \
        [expr {$supply_x + $sign * 0.5}] [expr {$supply + 0.15}]
    return $gate
}

# ----------------------------------------------------------------------
# Mirrored pair
# ----------------------------------------------------------------------
# Two devices of one kind, the first below the axis and the second above
# it upside down, so each is the other's mirror image. Their gates face
# each other and join on the axis, from which a metal2 line leaves for
# gate_x. Returns the centres of the lower and the upper device.

proc capacitors::mirrored_pair {cell kind names x axis gate_x} {
    variable pair_pitch
    lassign $names lower upper
    set y_lower [expr {$axis - $pair_pitch / 2.0}]
    set y_upper [expr {$axis + $pair_pitch / 2.0}]
    mos $cell $kind $lower $x $y_lower
    mos $cell $kind $upper $x $y_upper -1
    load $cell
    set contact [expr {[field $kind gate] - 0.23}]
    rect metal1 [expr {$x - 0.145}] [expr {$y_lower + $contact}] [expr {$x + 0.145}] \
        [expr {$y_upper - $contact}]
    via_stack $x $axis 1 2
    rect metal2 $gate_x [expr {$axis - 0.2}] $x [expr {$axis + 0.2}]
    return [list $y_lower $y_upper]
}

# Metal2 from a via up to a metal1 bus
proc capacitors::riser {x y_from bus} {
    lassign $bus bottom top
    set centre [expr {($bottom + $top) / 2.0}]
    rect metal2 [expr {$x - 0.25}] [expr {$y_from - 0.25}] \
        [expr {$x + 0.25}] [expr {$centre + 0.25}]
    via_stack $x $centre 1 2
}

# ----------------------------------------------------------------------
# Switch strip
# ----------------------------------------------------------------------
# Above the array: each side's range switch and plate hold with its loop
# switch further out, the range inverter about the centre and the loop
# inverter mirrored about the vdd via to its right, on metal1 buses
# across the strip. Returns the device level, the top edge and the pins.

proc capacitors::switch_strip {cell centre_x} {
    variable rows
    variable unit_large
    variable strip_gap
    variable integrator
    variable loop_offset
    variable loop_rise
    variable vss_bus

    set strip [expr {[row $rows] + $unit_large / 2.0 + $strip_gap}]
    set device_y [expr {$strip + 4.2}]
    set top_edge [expr {$strip + 12.0}]
    set buses [dict create \
        vss    [list [expr {$strip + 0.4}]  [expr {$strip + 1.2}]] \
        rng_b  [list [expr {$strip + 7.3}]  [expr {$strip + 7.9}]] \
        rng    [list [expr {$strip + 8.5}]  [expr {$strip + 9.1}]] \
        vcm    [list [expr {$strip + 9.7}]  [expr {$strip + 10.3}]] \
        dcoc_b [list [expr {$strip + 10.9}] [expr {$strip + 11.5}]]]

    # Switches of both sides
    set switch_left [expr {[column -1] - 8.0}]
    foreach side {p n} sign {-1 1} {
        set x [expr {$centre_x + $sign * ($centre_x - $switch_left)}]
        set hop [range_switch $cell $side $sign $x $device_y $buses]
        loop_switch $cell $side $sign [expr {$x + $sign * $loop_offset}] \
            [expr {$device_y + $loop_rise}] $hop $buses
    }
    load $cell
    set bus_left [expr {$switch_left - $loop_offset - 1.0}]
    set bus_right [expr {2.0 * $centre_x - $bus_left}]
    dict for {net span} $buses {
        lassign $span bottom top
        rect metal1 $bus_left $bottom $bus_right $top
    }
    lassign [dict get $buses vss] bottom top
    set vss_bus [list $bus_left $bottom $bus_right $top]

    # Inverters and their shared vdd via
    set inverter_n [expr {$centre_x - 1.6}]
    set loop_n [expr {$centre_x + 10.0}]
    set supply_x [expr {$centre_x + 4.2}]
    set gate [inverter $cell xminv inverter_p $inverter_n [expr {$centre_x + 1.6}] \
        $device_y $buses rng_b $supply_x]
    set loop_gate [inverter $cell xmloopinv$integrator loop_inverter_p $loop_n \
        [expr {$centre_x + 6.8}] $device_y $buses dcoc_b $supply_x]
    set supply [diffusion inverter_p $device_y]
    via_stack $supply_x $supply 1 2

    # Dummy ring and guard rings to vss
    set vss_left [expr {$centre_x - 7.5}]
    set vss_right [expr {$centre_x - 5.5}]
    lassign [dict get $buses vss] bottom top
    rect metal3 $vss_left [expr {[row $rows] + $unit_large / 2.0 + 0.1}] $vss_right $top
    via_stack [expr {$centre_x - 6.5}] [expr {($bottom + $top) / 2.0}] 1 3 1.8 0.7

    # Pins
    set pin_list [list \
        vss   [list $vss_left [expr {$bottom - 0.1}] $vss_right] \
        vcm   [list [expr {$centre_x - 4.4}] [expr {[lindex [dict get $buses vcm] 0] - 0.1}] \
                    [expr {$centre_x - 3.6}]] \
        rng   [list [expr {$inverter_n - 0.4}] [expr {$gate - 0.25}] \
                    [expr {$inverter_n + 0.4}]] \
        vdd   [list [expr {$centre_x + 3.2}] [expr {$supply - 0.3}] \
                    [expr {$centre_x + 5.2}]] \
        dcoc$integrator \
              [list [expr {$loop_n - 0.4}] [expr {$loop_gate - 0.25}] \
                    [expr {$loop_n + 0.4}]]]
    set pins [dict create]
    foreach {net span} $pin_list {
        lassign $span left bottom right
        dict set pins $net [list [pin metal2 $left $bottom $right $top_edge]]
    }
    lassign [dict get $buses vcm] bottom top
    via_stack [expr {$centre_x - 4.0}] [expr {($bottom + $top) / 2.0}] 1 2
    lassign [dict get $buses rng] bottom top
    via_stack $inverter_n [expr {($bottom + $top) / 2.0}] 1 2
    return [dict create device_y $device_y top_edge $top_edge pins $pins]
}

# ----------------------------------------------------------------------
# Piece
# ----------------------------------------------------------------------

proc capacitors_draw {cell} {
    namespace upvar capacitors plan plan slots slots \
        trunks_left trunks_left trunks_right trunks_right \
        unit_large unit_large track_width track_width \
        trunk_width trunk_width rows rows columns columns
    load $cell

    # Keep the 5 nm grid; the lambda grid would round the kit's unit edges.
    set saved_snap [snap]
    set saved_units [units]
    units internal
    snap internal

    set centre_x [expr {([capacitors::column -1] + [capacitors::column $columns]) / 2.0}]
    set half [expr {$unit_large / 2.0}]

    # Active units
    set counts [dict create]
    for {set row_index 0} {$row_index < $rows} {incr row_index} {
        set symbols [lindex $plan [expr {$rows - 1 - $row_index}]]
        for {set column_index 0} {$column_index < $columns} {incr column_index} {
            set symbol [lindex $symbols $column_index]
            dict incr counts $symbol
            capacitors::active_unit $cell $symbol $row_index $column_index \
                [dict get $counts $symbol]
        }
    }

    # Dummy ring
    for {set index -1} {$index <= $columns} {incr index} {
        foreach {row_index column_index} [list -1 $index $rows $index] {
            capacitors::dummy_unit $cell $row_index $column_index
        }
    }
    for {set index 0} {$index < $rows} {incr index} {
        foreach {row_index column_index} [list $index -1 $index $columns] {
            capacitors::dummy_unit $cell $row_index $column_index
        }
    }
    load $cell

    # Dummy plates joined in metal3
    foreach column_index [list -1 $columns] {
        set x [capacitors::column $column_index]
        for {set row_index -1} {$row_index < $rows} {incr row_index} {
            capacitors::rect metal3 [expr {$x - 1.0}] \
                [expr {[capacitors::row $row_index] + $half + 0.1}] [expr {$x + 1.0}] \
                [expr {[capacitors::row [expr {$row_index + 1}]] - $half - 0.1}]
        }
    }
    foreach row_index [list -1 $rows] {
        set y [capacitors::row $row_index]
        for {set column_index -1} {$column_index < $columns} {incr column_index} {
            capacitors::rect metal3 \
                [expr {[capacitors::column $column_index] + $half + 0.1}] [expr {$y - 1.0}] \
                [expr {[capacitors::column [expr {$column_index + 1}]] - $half - 0.1}] \
                [expr {$y + 1.0}]
        }
    }

    # Channel tracks in metal2, each from its trunk across the array
    set reach_left  [expr {[capacitors::column 0] - 8.5}]
    set reach_right [expr {[capacitors::column [expr {$columns - 1}]] + 8.5}]
    set reach [dict create]
    dict for {channel assignment} $slots {
        dict for {net index} $assignment {
            set x [capacitors::trunk $net]
            set y [capacitors::slot $channel $net]
            if {$net in $trunks_left} {
                set far $reach_right
                set near [expr {$x - $trunk_width / 2.0}]
            } else {
                set far $reach_left
                set near [expr {$x + $trunk_width / 2.0}]
            }
            capacitors::rect metal2 $near [expr {$y - $track_width / 2.0}] \
                $far [expr {$y + $track_width / 2.0}]
            capacitors::via_stack $x $y 2 3
            if {![dict exists $reach $net] || $y < [dict get $reach $net]} {
                dict set reach $net $y
            }
        }
    }

    set strip [capacitors::switch_strip $cell $centre_x]
    set device_y [dict get $strip device_y]
    set top_edge [dict get $strip top_edge]
    set pins [dict get $strip pins]

    # ------------------------------------------------------------------
    # Trunks and pins
    # ------------------------------------------------------------------

    set pin_base [expr {$top_edge - 1.4}]
    foreach net [concat $trunks_left $trunks_right] {
        set x [capacitors::trunk $net]
        set left [expr {$x - $trunk_width / 2.0}]
        set right [expr {$x + $trunk_width / 2.0}]
        if {$net in {cxbp cxbn}} {
            set end [expr {[capacitors::diffusion switch $device_y] + 0.2}]
        } else {
            set end [expr {$pin_base + 0.7}]
            capacitors::via_stack $x [expr {$pin_base + 0.35}] 2 3
            dict set pins $net [list [capacitors::pin metal2 $left $pin_base $right $top_edge]]
        }
        capacitors::rect metal3 $left [expr {[dict get $reach $net] - 0.3}] \
            $right $end
    }

    select clear
    snap $saved_snap
    units {*}$saved_units
    return $pins
}

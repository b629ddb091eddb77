# ----------------------------------------------------------------------
# pga_resistors.tcl    PGA resistor array with its switches and Cf
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] resistors.tcl]
source [file join [file dirname [file normalize [info script]]] ota.tcl]

namespace eval pga_resistors {
    namespace import ::geometry::*

    # ------------------------------------------------------------------
    # Branches of side p, as cells/pga_network.sp lists them
    # ------------------------------------------------------------------

    # Every unit is the 20 kOhm strip. kind: single, parallel or series.
    # Nets carry %s for the side letter, and the inputs are side p's nets.
    #             kind      units  input  output  inner    switch  gate     fingers  Cf
    variable branches {
        r5   {single    1  inp  a5%s   {}       xm5%s   vdd      {2 3.36}  0}
        r6_0 {parallel  4  outn b6%s0  {}       xm6%s0  g0       {8 3.36}  10.94}
        r6_1 {parallel  2  outn b6%s1  {}       xm6%s1  g1       {4 3.36}  10.54}
        r6_2 {single    1  outn b6%s2  {}       xm6%s2  g2       {2 3.36}  9.85}
        r6_3 {series    2  outn b6%s3  r6%s3_   xm6%s3  g3       {1 3.36}  8.79}
        r6_4 {series    4  outn b6%s4  r6%s4_   xm6%s4  g4       {1 1.68}  7.41}
        r6_5 {series    8  outn b6%s5  r6%s5_   xm6%s5  g5       {1 0.84}  5.88}
        r6_6 {series   16  outn b6%s6  r6%s6_   xm6%s6  select6  {1 0.42}  4.44}
        y_0  {parallel  8  o6n  y2%s0  {}       xmy2%s0 g0       {16 3.36} 0}
        y_1  {parallel  4  o6n  y2%s1  {}       xmy2%s1 g1       {8 3.36}  0}
        y_2  {parallel  2  o6n  y2%s2  {}       xmy2%s2 g2       {4 3.36}  0}
        y_3  {single    1  o6n  y2%s3  {}       xmy2%s3 g3       {2 3.36}  0}
        y_4  {series    2  o6n  y2%s4  ry2%s4_  xmy2%s4 g4       {1 3.36}  0}
        y_5  {series    4  o6n  y2%s5  ry2%s5_  xmy2%s5 g5       {1 1.68}  0}
        y_6  {series    8  o6n  y2%s6  ry2%s6_  xmy2%s6 select6  {1 0.84}  0}
    }

    # ------------------------------------------------------------------
    # Array plan
    # ------------------------------------------------------------------

    # The lower half from the centre outward. The upper half mirrors it
    # through the centre with the same side, so every branch of either
    # side has its centroid there; a single unit mirrors to the other
    # side, so R5, the U branch of R6 and the U branch of Ry2 sit at the
    # centre as p and n pairs.
    variable lower {
        {r5   p}
        {r6_2 n}
        {y_3  p}
        {r6_1 p n}
        {y_2  n p}
        {r6_3 p n}
        {y_4  n p}
        {r6_0 p p n n}
        {y_1  n n p p}
        {r6_4 p p n n}
        {y_5  n n p p}
        {y_0  p p n n p p n n}
        {r6_5 n n p p n n p p}
        {y_6  p p n n p p n n}
        {r6_6 n n p p n n p p n n p p n n p p}
    }

    # Switch rows from the bottom of the switch column
    variable rows {y_0 y_1 y_2 y_3 r5 r6_0 r6_1 r6_2 r6_3 y_4 r6_4 y_5 r6_5 y_6 r6_6}

    # Trunks of the switch column, left to right
    variable trunk_nets {vss vdd g0 g1 g2 g3 g4 g5 g6 select6 s5p s5n}
    variable local_nets {none012 none345 select6_b}

    # ------------------------------------------------------------------
    # Dimensions in um
    # ------------------------------------------------------------------

    variable slots       136
    variable wide        1.41
    variable length      85.63
    variable strip_pitch 1.89
    variable heads       4.16
    variable head        2.16
    variable band        0.5
    variable clear       0.6
    variable edge        0.9
    variable pitch       1.0
    variable stub_half   0.2
    variable bridge_half 0.4
    variable share_gap   2.0
    variable trunk_pitch 1.2
    variable row_gap     1.5
    variable cf_gap      1.0
    variable column_gap  2.0
    variable pin_height  2.0
}

# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

proc pga_resistors::branch {key} {
    variable branches
    return [dict get $branches $key]
}

proc pga_resistors::other {side} {
    return [expr {$side eq "p" ? "n" : "p"}]
}

# Side n takes the nets of side p with each pair swapped
proc pga_resistors::input_net {key side} {
    set net [lindex [branch $key] 2]
    if {$side eq "p"} { return $net }
    return [string map {inp inn outn outp o6n o6p} $net]
}

proc pga_resistors::output_net {key side} {
    return [format [lindex [branch $key] 3] $side]
}

proc pga_resistors::partner {net} {
    foreach {a b} {inp inn outn outp o6n o6p s5p s5n} {
        if {$net eq $a} { return $b }
        if {$net eq $b} { return $a }
    }
    if {[regexp {^(a5|b6|y2|r6|ry2)([pn])(.*)$} $net -> stem side rest]} {
        return $stem[other $side]$rest
    }
    error "pga_resistors: no partner for $net"
}

# Slot of every unit: dict slot -> {key side}
proc pga_resistors::slot_plan {} {
    variable lower
    variable slots
    variable branches
    set plan [dict create]
    set slot [expr {$slots / 2 - 1}]
    foreach group $lower {
        set key [lindex $group 0]
        set single [expr {[lindex [branch $key] 0] eq "single"}]
        foreach side [lrange $group 1 end] {
            dict set plan $slot [list $key $side]
            set mirror [expr {$single ? [other $side] : $side}]
            dict set plan [expr {$slots - 1 - $slot}] [list $key $mirror]
            incr slot -1
        }
    }
    if {$slot != 0} {
        error "pga_resistors: plan fills [expr {$slots / 2 - 1 - $slot}] slots of [expr {$slots / 2 - 1}]"
    }

    # every branch of either side as many units as the schematic lists
    foreach {key spec} $branches {
        foreach side {p n} {
            set count 0
            dict for {s unit} $plan {
                if {$unit eq [list $key $side]} { incr count }
            }
            if {$count != [lindex $spec 1]} {
                error "pga_resistors: $key side $side has $count units"
            }
        }
    }
    return $plan
}

# Heads of every unit: dict slot -> {left right} nets. A series chain
# runs upward, its first unit entered at the right, so an even chain
# starts and ends on the right where the switches are.
proc pga_resistors::head_plan {plan} {
    variable branches
    set heads [dict create]
    foreach {key spec} $branches {
        lassign $spec kind count input output inner
        foreach side {p n} {
            set slots {}
            dict for {slot unit} $plan {
                if {$unit eq [list $key $side]} { lappend slots $slot }
            }
            set slots [lsort -integer $slots]
            set in [input_net $key $side]
            set out [output_net $key $side]
            if {$kind ne "series"} {
                foreach slot $slots { dict set heads $slot [list $in $out] }
                continue
            }
            set node $in
            set k 0
            foreach slot $slots {
                incr k
                set next [expr {$k == $count ? $out : "[format $inner $side]$k"}]
                if {$k % 2} {
                    dict set heads $slot [list $next $node]
                } else {
                    dict set heads $slot [list $node $next]
                }
                set node $next
            }
        }
    }
    return $heads
}

# ----------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------

# Net spans of one channel, from the heads on that side. Two heads of an
# inner node in neighbouring slots are bridged and need no track.
proc pga_resistors::spans {heads column rows} {
    set found [dict create]
    dict for {slot pair} $heads {
        dict lappend found [lindex $pair $column] $slot
    }
    set spans [dict create]
    set bridges {}
    dict for {net slots} $found {
        set slots [lsort -integer $slots]
        set inner [regexp {^(r6|ry2)[pn]\d_\d+$} $net]
        if {$inner && [llength $slots] == 2 && [lindex $slots 1] - [lindex $slots 0] == 1} {
            lappend bridges $slots
            continue
        }
        set ys [lmap slot $slots {dict get $rows $slot}]
        dict set spans $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $slots]
    }
    return [list $spans $bridges]
}

proc pga_resistors::reach {spans net y} {
    lassign [dict get $spans $net] low high slots
    dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}] $slots]
    return $spans
}

# Tracks in p and n pairs, p nearer the array, packed end to end where
# spans do not meet, with a vss shield before every pair and after the
# last. Without the shields the n track of one pair runs beside the p
# track of the next, and couples into it what its mirror does not.
# Returns net -> track index and the track count; shields take every
# third index from 0.
proc pga_resistors::allocate {spans} {
    variable share_gap
    set items {}
    # p nets are those whose partner is side n
    set done {}
    dict for {net span} $spans {
        if {$net in $done} continue
        set mate [partner $net]
        if {![dict exists $spans $mate]} { error "pga_resistors: $net has no $mate in its channel" }
        lappend done $net $mate
        set p [expr {$net in {inp outn o6n} || [regexp {^(a5|b6|y2|r6|ry2)p} $net] ? $net : $mate}]
        set n [partner $p]
        lassign [dict get $spans $p] pl ph
        lassign [dict get $spans $n] nl nh
        lappend items [list [expr {min($pl, $nl)}] [expr {max($ph, $nh)}] $p $n]
    }
    set items [lsort -real -index 0 $items]
    set ends {}
    set tracks [dict create]
    foreach item $items {
        lassign $item low high p n
        set chosen -1
        for {set j 0} {$j < [llength $ends]} {incr j} {
            if {[lindex $ends $j] + $share_gap < $low} { set chosen $j; break }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set tracks $p [expr {3 * $chosen + 1}]
        dict set tracks $n [expr {3 * $chosen + 2}]
    }
    return [list $tracks [expr {3 * [llength $ends] + 1}]]
}

# ----------------------------------------------------------------------
# Switch column
# ----------------------------------------------------------------------
# Drawn as a cell of its own at x = 0, so the channel can be sized from
# where its drains land before the column is placed. Every drain and Cf
# line leaves the column at x = 0 in metal4.

# One unit a finger: the kit's generator staggers the gate contacts of
# fingers shorter than its contact pitch, which the OTA rows cannot wire.
# The fingers of the two sides interleave ABBA from the side first, so
# both drains and both summing nodes run the whole row, and every finger
# turns so that drain faces drain and source faces source across each
# gap. The first side takes the ends of the row beside the tap ties.
proc pga_resistors::switch_units {key {first p}} {
    lassign [branch $key] kind count input output inner switch gate fingers
    lassign $fingers nf w
    set pair [list $first [other $first]]
    set units {}
    set index 0
    for {set k 0} {$k < $nf} {incr k} {
        foreach side [expr {$k % 2 ? [lreverse $pair] : $pair}] {
            set source s5$side
            set drain [output_net $key $side]
            set strips [expr {$index % 2 ? [list $drain $source] : [list $source $drain]}]
            lappend units [dict create name [format $switch $side]_$k type n w $w l 0.15 \
                nf 1 gate $gate strips $strips dummy 0]
            incr index
        }
    }
    return $units
}

proc pga_resistors::logic_unit {name type w gate source drain} {
    return [dict create name $name type $type w $w l 0.15 nf 1 gate $gate \
        strips [list $source $drain] dummy 0]
}

proc pga_resistors::decode_rows {} {
    set n {}
    set p {}
    foreach {stem inputs out} {nora {g0 g1 g2} none012 norb {g3 g4 g5} none345} {
        set k 0
        foreach gate $inputs {
            lappend n [logic_unit xm${stem}_n$k n 0.42 $gate vss $out]
            incr k
        }
        lappend p [logic_unit xm${stem}_p0 p 1.26 [lindex $inputs 0] vdd ${stem}_1]
        lappend p [logic_unit xm${stem}_p1 p 1.26 [lindex $inputs 1] ${stem}_1 ${stem}_2]
        lappend p [logic_unit xm${stem}_p2 p 1.26 [lindex $inputs 2] ${stem}_2 $out]
    }
    lappend n [logic_unit xmaoi_n0 n 0.84 none012 aoi_1 select6_b]
    lappend n [logic_unit xmaoi_n1 n 0.84 none345 vss aoi_1]
    lappend n [logic_unit xmaoi_n2 n 0.42 g6 vss select6_b]
    lappend n [logic_unit xmsel_n n 0.42 select6_b vss select6]
    lappend p [logic_unit xmaoi_p0 p 1.68 none012 vdd aoi_2]
    lappend p [logic_unit xmaoi_p1 p 1.68 none345 vdd aoi_2]
    lappend p [logic_unit xmaoi_p2 p 1.68 g6 aoi_2 select6_b]
    lappend p [logic_unit xmsel_p p 0.84 select6_b vdd select6]
    return [list $n $p]
}

# The OTA's device row, with gate stubs of 0.3 um: the OTA narrows each
# stub to its gate, under the metal1 width at 0.15 um.
# Given the x of vss trunks to tie, the tap strip runs in metal1 from
# its left end across them instead of taking a track in the band, and the stubs of
# the net on the band's first track run the band's full depth like
# those of the net on its last, so the two cross the same tracks.
proc pga_resistors::device_row {cell type units centre bottom tap {order {}} {tie {}}} {
    set width [::ota::units_width $units]
    set x0 [snap [expr {$centre - $width / 2.0}]]
    set left [expr {$x0 - $::ota::tap_reach}]
    set right [expr {$x0 + $width + $::ota::tap_reach}]

    set nets [expr {$tie eq "" ? [list $tap] : {}}]
    foreach unit $units {
        foreach net [dict get $unit strips] {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    set base [expr {$bottom + 0.2 + ([llength $nets] - 1) * $::ota::track_pitch}]
    set tap_y [expr {$base + 0.8}]
    set y [snap [expr {$tap_y + 0.76}]]

    # units
    set terminals {}
    set x $x0
    set top $y
    set pad_top [expr {$type eq "n" ? 0.39 : 0.435}]
    foreach unit $units {
        foreach terminal [::ota::mos $cell $unit $x $y] {
            if {[lindex $terminal 1] eq "up"} { lset terminal 3 0.3 }
            lappend terminals $terminal
        }
        set top [expr {max($top, $y + [dict get $unit w] + $pad_top)}]
        set x [expr {$x + [::ota::diff_width [dict get $unit nf] [dict get $unit l]] + $::ota::unit_gap}]
    }
    load $cell

    # tap strip in li, tied at its ends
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

    if {$tie ne ""} {
        set level [expr {$tap_y + 0.205}]
        rect metal1 [tcl::mathfunc::min {*}$tie] [expr {$tap_y + 0.06}] [expr {$left + 0.43}] \
            [expr {$tap_y + 0.35}]
        foreach x $tie {
            ::ota::stack $x $level 1 3
        }
        set ends {}
    }

    # bands, the lower one in the given order of nets
    lassign [::ota::split_sides [concat $ends $terminals]] lower upper
    if {[llength $order]} {
        set lower [lsort -command [list pga_resistors::by_order $order] $lower]
    }
    ::ota::band $lower down $base
    set row_top [::ota::band $upper up [expr {$top + 0.6}]]
    if {$tie ne ""} {
        set depth [expr {$base - ([llength $nets] - 1) * $::ota::track_pitch - 0.16}]
        foreach terminal $lower {
            lassign $terminal net direction centre width y
            if {$net ne [lindex $order 0]} continue
            rect metal1 [expr {$centre - $width / 2.0}] $depth [expr {$centre + $width / 2.0}] \
                [expr {$y + 0.05}]
        }
    }

    if {$type eq "p"} {
        rect nwell [expr {$left - 0.3}] [expr {$tap_y - 0.3}] [expr {$right + 0.3}] [expr {$top + 0.3}]
    }
    return $row_top
}

proc pga_resistors::by_order {order a b} {
    return [expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}]
}

# MIM by the corner of its plate; returns the plate's metal4 and the
# metal4 strip on its bottom plate as {x1 y1 x2 y2}
proc pga_resistors::lead_capacitor {cell name w x y} {
    ota::capacitor $cell $name $w $x $y 0
    return [list \
        [list [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $w - 0.195}] [expr {$y + $w - 0.195}]] \
        [list [expr {$x + $w + 1.16}] [expr {$y - 0.14}] [expr {$x + $w + 1.64}] [expr {$y + $w + 0.14}]]]
}

proc pga_resistors::switch_column {cell} {
    variable rows
    variable trunk_nets
    variable local_nets
    variable trunk_pitch
    variable row_gap
    variable cf_gap

    load $cell
    select top cell
    erase *
    set ::ota::tracks {}

    # x. The summing nodes run the column's height side by side, twice
    # the pitch apart to halve their coupling, between two vss shields.
    set x 1.0
    set shields {}
    foreach net $trunk_nets {
        if {$net eq "s5p"} {
            lappend shields $x
            set x [expr {$x + $trunk_pitch}]
        }
        if {$net eq "s5n"} { set x [expr {$x + $trunk_pitch}] }
        dict set trunk_x $net $x
        set x [expr {$x + $trunk_pitch}]
    }
    lappend shields $x
    set widest 0.0
    foreach key $rows {
        set widest [expr {max($widest, [ota::device_row_width [switch_units $key]])}]
    }
    foreach units [decode_rows] {
        set widest [expr {max($widest, [ota::device_row_width $units])}]
    }
    set centre [snap [expr {[dict get $trunk_x s5n] + 1.5 + $widest / 2.0}]]
    set right [expr {$centre + $widest / 2.0}]
    set jog_p [snap [expr {$right + 1.0}]]
    set jog_n [snap [expr {$right + 2.2}]]
    set k 0
    foreach net $local_nets {
        dict set trunk_x $net [snap [expr {$right + 1.0 + $k * $trunk_pitch}]]
        incr k
    }
    set cf_x [snap [expr {$jog_n + 1.8}]]

    # ------------------------------------------------------------------
    # Switch rows
    # ------------------------------------------------------------------

    set drains [dict create]
    set cf_lines {}
    set guards {}
    set y 1.5
    set index 0
    foreach key $rows {
        set before [dict keys $::ota::tracks]

        # Rows alternate which side lies nearer the tap strip and which
        # takes the ends of the row.
        set order [list [output_net $key p] s5p s5n [output_net $key n]]
        set first p
        if {[incr index] % 2 == 0} {
            set order [lreverse $order]
            set first n
        }
        set top [device_row $cell n [switch_units $key $first] $centre $y vss $order \
            [concat [dict get $trunk_x vss] $shields]]
        set cf [lindex [branch $key] 8]
        foreach side {p n} {
            set net [output_net $key $side]
            foreach track [dict keys $::ota::tracks] {
                if {[lindex $track 0] eq $net && $track ni $before} {
                    dict set drains $net [lindex $track 1]
                }
            }
        }

        # A vss guard in metal4 a pitch outside either drain line, so
        # both lines see the same, and the upper one does not couple
        # into a Cf line above it.
        set levels [list [dict get $drains [output_net $key p]] [dict get $drains [output_net $key n]]]
        set end [expr {$cf > 0 ? $jog_p - 0.6 : $centre - [ota::units_width [switch_units $key]] / 2.0 - 1.4}]
        foreach guard [list [expr {[tcl::mathfunc::min {*}$levels] - 1.0}] \
                            [expr {[tcl::mathfunc::max {*}$levels] + 1.0}]] {
            rect metal4 0 [expr {$guard - 0.25}] $end [expr {$guard + 0.25}]
            ota::stack [dict get $trunk_x vss] $guard 3 4
            lappend guards [list $guard [output_net $key p]]
        }
        if {$cf > 0} {
            # Cf of side n below that of side p, each fed from its drain
            # by a metal3 jog. Their output lines run side by side in the
            # gap between them, to the strips of their bottom plates, and
            # clear above the switches: lines over the fingers couple the
            # lower one into both drains.
            set name [string map {xm6 xcf} [lindex [branch $key] 5]]
            set low [snap [expr {max($y, $top + 1.0 - $cf - 0.69)}]]
            set line_n [snap [expr {$low + $cf + 0.14 + 0.55}]]
            set line_p [expr {$line_n + $cf_gap}]
            set corners [list n $low p [snap [expr {$line_p + 0.85}]]]

            foreach side {n p} jog [list $jog_n $jog_p] line [list $line_n $line_p] {
                set net [output_net $key $side]
                lassign [lead_capacitor $cell [format $name $side] $cf $cf_x \
                    [dict get $corners $side]] plate strip
                load $cell
                set level [dict get $drains $net]
                set middle [snap [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]]
                dict set ::ota::tracks [list $net $level] \
                    [list [lindex [dict get $::ota::tracks [list $net $level]] 0] $jog]
                ota::stack $jog $level 2 3
                rect metal3 [expr {$jog - 0.3}] [expr {$level - 0.3}] [expr {$jog + 0.3}] [expr {$middle + 0.3}]
                ota::stack $jog $middle 3 4
                rect metal4 $jog [expr {$middle - 0.25}] [expr {[lindex $plate 0] + 1.0}] [expr {$middle + 0.25}]
                set stem [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
                rect metal4 0 [expr {$line - 0.25}] [expr {$stem + 0.24}] [expr {$line + 0.25}]
                if {$side eq "n"} {
                    rect metal4 [expr {$stem - 0.24}] [expr {[lindex $strip 3] - 0.5}] \
                        [expr {$stem + 0.24}] [expr {$line + 0.25}]
                } else {
                    rect metal4 [expr {$stem - 0.24}] [expr {$line - 0.25}] \
                        [expr {$stem + 0.24}] [expr {[lindex $strip 1] + 0.5}]
                    set top [expr {max($top, [lindex $strip 3])}]
                }
                lappend cf_lines [list [input_net $key $side] $line]
            }
        }
        set y [snap [expr {$top + $row_gap}]]
    }

    # ------------------------------------------------------------------
    # Select decode
    # ------------------------------------------------------------------

    lassign [decode_rows] n_units p_units
    set top [device_row $cell n $n_units $centre $y vss]
    set y [snap [expr {$top + $row_gap + 1.0}]]
    set top [device_row $cell p $p_units $centre $y vdd]
    set height [snap [expr {$top + 1.0}]]

    # ------------------------------------------------------------------
    # Tracks, drain landings and trunks
    # ------------------------------------------------------------------

    # Both drains of a row land at one x, so their lines run equally long.
    set reach [dict create]
    set landings [dict create]
    dict for {track span} $::ota::tracks {
        lassign $track net level
        lassign $span low high
        if {[dict exists $trunk_x $net]} {
            set x [dict get $trunk_x $net]
            set low [expr {min($low, $x)}]

            # s5n runs on past its trunk to that of s5p, as long as s5p
            if {$net eq "s5n"} { set low [expr {min($low, [dict get $trunk_x s5p])}] }
            set high [expr {max($high, $x)}]
            ota::stack $x $level 2 3
            dict lappend reach $net $level
            if {$net eq "vss"} {
                foreach shield $shields {
                    set high [expr {max($high, $shield)}]
                    ota::stack $shield $level 2 3
                    dict lappend reach shield $level
                }
            }
        } elseif {[dict exists $drains $net] && [dict get $drains $net] == $level} {
            set mate [partner $net]
            set mate_low [lindex [dict get $::ota::tracks [list $mate [dict get $drains $mate]]] 0]
            set x [snap [expr {min($low, $mate_low) - 0.6}]]
            set low $x
            ota::stack $x $level 2 4
            rect metal4 0 [expr {$level - 0.25}] $x [expr {$level + 0.25}]
            dict set landings $net $level
        }
        rect metal2 [expr {$low - 0.25}] [expr {$level - 0.2}] [expr {$high + 0.25}] [expr {$level + 0.2}]
    }
    foreach net {s5p s5n} {
        dict lappend reach shield {*}[dict get $reach $net]
    }
    dict for {net levels} $reach {
        set low [expr {[tcl::mathfunc::min {*}$levels] - 0.65}]
        set high [expr {$net in $local_nets ? [tcl::mathfunc::max {*}$levels] + 0.65 : $height}]
        set xs [expr {$net eq "shield" ? $shields : [list [dict get $trunk_x $net]]}]
        foreach x $xs {
            rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
        }
        dict set reach $net [list $low $high]
    }

    set width [snap [expr {$cf_x + 10.94 + 2.4}]]
    select clear
    return [dict create width $width height $height trunks $trunk_x reach $reach \
        landings $landings cf_lines $cf_lines shields $shields guards $guards]
}

# ----------------------------------------------------------------------
# Piece
# ----------------------------------------------------------------------

proc pga_resistors_draw {cell} {
    namespace upvar pga_resistors slots slots wide wide length length \
        strip_pitch strip_pitch heads heads head head band band clear clear \
        edge edge pitch pitch stub_half stub_half bridge_half bridge_half \
        trunk_nets trunk_nets column_gap column_gap pin_height pin_height
    namespace upvar resistors vias vias
    set vias {}

    set plan [pga_resistors::slot_plan]
    set unit_heads [pga_resistors::head_plan $plan]

    # Switch column first, for the levels of its lines
    set column ${cell}_switches
    set switches [pga_resistors::switch_column $column]

    # y
    set y_strips [expr {$band + $clear}]
    set rows [dict create]
    for {set s 0} {$s < $slots} {incr s} {
        dict set rows $s [expr {$y_strips + $s * $strip_pitch + $wide / 2.0}]
    }
    set y_ring [expr {$y_strips + ($slots - 1) * $strip_pitch + $wide + $clear}]
    set links {outp outn o6p o6n}
    foreach net $links k {0 1 3 4} {
        dict set y_link $net [expr {$y_ring + $band + $edge + $k * $pitch}]
    }
    set y_top [pga_resistors::snap [expr {max($y_ring + $band + $edge + 5 * $pitch + 3.0, \
        [dict get $switches height] + 1.0)}]]

    # Channel spans
    lassign [pga_resistors::spans $unit_heads 0 $rows] left left_bridges
    lassign [pga_resistors::spans $unit_heads 1 $rows] right right_bridges
    foreach net {inp inn outp outn o6p o6n} {
        set left [pga_resistors::reach $left $net $y_top]
    }
    foreach net $links {
        set right [pga_resistors::reach $right $net [dict get $y_link $net]]
    }
    dict for {net level} [dict get $switches landings] {
        set right [pga_resistors::reach $right $net $level]
    }
    foreach line [dict get $switches cf_lines] {
        lassign $line net level
        set right [pga_resistors::reach $right $net $level]
    }
    lassign [pga_resistors::allocate $left] left_tracks left_count
    lassign [pga_resistors::allocate $right] right_tracks right_count

    # x
    set x_array [expr {$band + $edge + ($left_count - 1) * $pitch + $edge}]
    set x_end   [expr {$x_array + $length + $heads}]
    set x_ring  [expr {$x_end + $edge + ($right_count - 1) * $pitch + $edge}]
    set x_column [pga_resistors::snap [expr {$x_ring + $band + $column_gap}]]
    dict for {net k} $left_tracks {
        dict set left_x $net [expr {$x_array - $edge - $k * $pitch}]
    }
    dict for {net k} $right_tracks {
        dict set right_x $net [expr {$x_end + $edge + $k * $pitch}]
    }

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    resistors::strips $cell ${cell}_units $wide $length $slots $x_array $y_strips
    load $cell
    box 0 0 0 0
    getcell $column child 0 0 parent [pga_resistors::um $x_column] 0
    select clear
    resistors::tap_ring 0 0 [expr {$x_ring + $band}] [expr {$y_ring + $band}] $band {s n w e}

    # ------------------------------------------------------------------
    # Heads
    # ------------------------------------------------------------------

    set head_x [list [expr {$x_array + 1.0}] [expr {$x_end - 1.0}]]
    set edge_x [list $x_array [expr {$x_end - $head}]]
    foreach column_index {0 1} spans [list $left $right] bridges [list $left_bridges $right_bridges] \
            track_x [list $left_x $right_x] {
        set hx [lindex $head_x $column_index]
        dict for {net span} $spans {
            lassign $span low high slots_of
            set x [dict get $track_x $net]
            foreach slot $slots_of {
                resistors::stub $hx $x [dict get $rows $slot] $stub_half
            }
            set bottom [expr {$low - 0.16}]
            set top [expr {$high + 0.16}]
            if {$high >= $y_top} { set top $y_top }
            resistors::run $x $bottom $top
        }
        foreach pair $bridges {
            lassign $pair a b
            resistors::bridge [lindex $edge_x $column_index] \
                [dict get $rows $a] [dict get $rows $b] $bridge_half
        }
    }

    # Shields, tied to the ring and to vss rows between the two pairs
    # of links and above them, which they run up past; those of the
    # left channel go on to just under the pins.
    set y_guards [list [expr {$y_ring + $band + $edge + 2 * $pitch}] \
                       [expr {$y_ring + $band + $edge + 5 * $pitch}]]
    set shields {}
    foreach count [list $left_count $right_count] side {-1 1} origin [list $x_array $x_end] \
            top [list [expr {$y_top - $pin_height - 0.5}] [expr {[lindex $y_guards 1] + 0.5}]] {
        for {set k 0} {$k < $count} {incr k 3} {
            set x [expr {$origin + $side * ($edge + $k * $pitch)}]
            resistors::run $x [expr {$band / 2.0 - 0.16}] $top
            lappend vias [list $x [expr {$band / 2.0}]] [list $x [expr {$y_ring + $band / 2.0}]]
            lappend shields $x
        }
    }
    set xa [tcl::mathfunc::min {*}[lmap net $links {dict get $left_x $net}]]
    set xb [tcl::mathfunc::max {*}[lmap net $links {dict get $right_x $net}]]
    foreach y_guard $y_guards {
        pga_resistors::rect metal1 [expr {$xa - 0.2}] [expr {$y_guard - 0.2}] [expr {$xb + 0.2}] \
            [expr {$y_guard + 0.2}]
        foreach x $shields {
            if {$x > $xa && $x < $xb} { lappend vias [list $x $y_guard] }
        }
    }

    # Dummies to the ring
    foreach {slot ring_y} [list 0 [expr {$band / 2.0}] [expr {$slots - 1}] [expr {$y_ring + $band / 2.0}]] {
        set y [dict get $rows $slot]
        foreach x $edge_x {
            pga_resistors::rect metal1 [expr {$x + 0.2}] [expr {$y - 0.4}] [expr {$x + 1.9}] \
                [expr {$y + 0.4}]
            pga_resistors::rect metal1 [expr {$x + 0.2}] $y [expr {$x + 1.9}] $ring_y
        }
    }

    # ------------------------------------------------------------------
    # Links, lines to the switch column and pins
    # ------------------------------------------------------------------

    # Outputs of either channel join above the array
    foreach net $links {
        set y [dict get $y_link $net]
        set xa [dict get $left_x $net]
        set xb [dict get $right_x $net]
        pga_resistors::rect metal1 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
        lappend vias [list $xa $y]
        lappend vias [list $xb $y]
    }

    # Metal4 from each right track to the column
    set lines {}
    dict for {net level} [dict get $switches landings] {
        lappend lines [list $net $level]
    }
    set lines [concat $lines [dict get $switches cf_lines]]
    foreach line $lines {
        lassign $line net level
        set x [dict get $right_x $net]
        ota::stack $x $level 2 4
        pga_resistors::rect metal4 $x [expr {$level - 0.25}] [expr {$x_column + 0.5}] [expr {$level + 0.25}]
    }

    # vss guards beside the drain lines, from the p track on
    foreach guard [dict get $switches guards] {
        lassign $guard level net
        pga_resistors::rect metal4 [expr {[dict get $right_x $net] - 0.3}] [expr {$level - 0.25}] \
            [expr {$x_column + 0.5}] [expr {$level + 0.25}]
    }

    # Ring to the vss trunk
    set x_vss [expr {$x_column + [dict get $switches trunks vss]}]
    pga_resistors::rect metal1 $x_ring 0 [expr {$x_vss + 0.4}] $band
    ota::stack $x_vss 0.3 1 3
    lassign [dict get $switches reach vss] low high
    pga_resistors::rect metal3 [expr {$x_vss - 0.3}] 0.05 [expr {$x_vss + 0.3}] $low

    # Pins
    set pins [dict create]
    foreach net {inp inn outp outn o6p o6n} {
        set x [dict get $left_x $net]
        dict set pins $net [resistors::pin [expr {$x - 0.3}] [expr {$y_top - $pin_height}] \
            [expr {$x + 0.3}] $y_top]
    }
    lassign [dict get $switches reach shield] low high
    foreach shield [dict get $switches shields] {
        set x [expr {$x_column + $shield}]
        pga_resistors::rect metal3 [expr {$x - 0.3}] $high [expr {$x + 0.3}] \
            [expr {$y_top - $pin_height + 0.8}]
    }
    foreach net $trunk_nets {
        if {$net eq "select6"} continue
        set x [expr {$x_column + [dict get $switches trunks $net]}]
        lassign [dict get $switches reach $net] low high
        set level [expr {$y_top - $pin_height + 0.5}]
        pga_resistors::rect metal3 [expr {$x - 0.3}] $high [expr {$x + 0.3}] [expr {$level + 0.3}]
        ota::stack $x $level 2 3
        pga_resistors::rect metal2 [expr {$x - 0.3}] [expr {$y_top - $pin_height}] [expr {$x + 0.3}] $y_top
        dict set pins $net [resistors::pin [expr {$x - 0.3}] [expr {$y_top - $pin_height}] \
            [expr {$x + 0.3}] $y_top]
    }

    resistors::place_vias
    select clear
    puts [format "pga_resistors: %.1f by %.1f um, %d left and %d right tracks" \
        [expr {$x_column + [dict get $switches width]}] $y_top $left_count $right_count]
    return $pins
}

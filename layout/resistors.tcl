# ----------------------------------------------------------------------
# resistors.tcl    Resistor arrays and fast switches of the biquad network
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] geometry.tcl]
source [file join [file dirname [file normalize [info script]]] capacitors.tcl]

namespace eval resistors {
    namespace import ::geometry::*
    variable schematic [file normalize \
        [file join [file dirname [info script]] .. cells biquad_network.sp]]
    variable vias {}
}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc resistors::pin {x1 y1 x2 y2} {
    return [list [list metal2 [grid $x1] [grid $y1] [grid $x2] [grid $y2]]]
}

proc resistors::schematic_param {name} {
    variable schematic
    set handle [open $schematic]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "resistors: no .param $name in $schematic"
    }
    return $value
}

# Metal1 from a head out to a track, via noted
proc resistors::stub {xhead xtrack y half} {
    variable vias
    set reach [expr {$xtrack > $xhead ? $xtrack + 0.2 : $xtrack - 0.2}]
    rect metal1 $xhead [expr {$y - $half}] $reach [expr {$y + $half}]
    lappend vias [list $xtrack $y]
}

proc resistors::run {x y1 y2} {
    rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# Two heads joined over a metal2 track
proc resistors::jump {xhead xtrack ya yb half} {
    stub $xhead $xtrack $ya $half
    stub $xhead $xtrack $yb $half
    run $xtrack [expr {min($ya, $yb) - 0.16}] [expr {max($ya, $yb) + 0.16}]
}

# Two neighbouring heads joined in metal1, x at the heads' left edge
proc resistors::bridge {x ya yb half} {
    rect metal1 [expr {$x + 0.2}] [expr {$ya - $half}] [expr {$x + 1.9}] [expr {$yb + $half}]
}

# Via1 goes in last, so that no later metal paint can split it.
proc resistors::place_vias {} {
    variable vias
    foreach point $vias {
        lassign $point x y
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    foreach point $vias {
        lassign $point x y
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set vias {}
}

# Strips from the kit generator, turned to run along x
proc resistors::strips {cell name width length count x y} {
    set size [string map {. p} [format %.2f $width]]
    load $cell
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_${size}_defaults]
    dict set p w     $width
    dict set p l     $length
    dict set p nx    $count
    dict set p guard 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$size $name {*}$p
    load $cell
    select cell $name
    rotate 90
    move e [um $x]
    move n [um $y]
    select clear
}

# The tap of the ring stays 0.13 um inside its metal1, so that the
# implant ends within the outline.
proc resistors::tap_ring {x1 y1 x2 y2 band sides} {
    set lip   0.13
    set u1    [expr {$x1 + $lip}]
    set v1    [expr {$y1 + $lip}]
    set u2    [expr {$x2 - $lip}]
    set v2    [expr {$y2 - $lip}]
    set inner [expr {$band - $lip}]
    foreach side $sides {
        switch $side {
            s {
                set metal [list $x1 $y1 $x2 [expr {$y1 + $band}]]
                set tap   [list $u1 $v1 $u2 [expr {$v1 + $inner}]]
            }
            n {
                set metal [list $x1 [expr {$y2 - $band}] $x2 $y2]
                set tap   [list $u1 [expr {$v2 - $inner}] $u2 $v2]
            }
            w {
                set metal [list $x1 $y1 [expr {$x1 + $band}] $y2]
                set tap   [list $u1 $v1 [expr {$u1 + $inner}] $v2]
            }
            e {
                set metal [list [expr {$x2 - $band}] $y1 $x2 $y2]
                set tap   [list [expr {$u2 - $inner}] $v1 $u2 $v2]
            }
        }
        rect metal1   {*}$metal
        rect psubdiff {*}$tap
        rect locali   {*}$tap
        lassign $tap a b c d
        set inset [expr {($inner - 0.17) / 2.0}]
        if {$side in {s n}} {
            set cut [list [expr {$a + 0.6}] [expr {$b + $inset}] [expr {$c - 0.6}] [expr {$d - $inset}]]
        } else {
            set cut [list [expr {$a + $inset}] [expr {$b + 0.6}] [expr {$c - $inset}] [expr {$d - 0.6}]]
        }
        rect psubdiffcont {*}$cut
        rect mcon         {*}$cut
    }
}

# ----------------------------------------------------------------------
# Fast switches
# ----------------------------------------------------------------------
# Each side's fast switch shorts its chain from the output lane to the tap
# after segment m. With p rows 0 3 4 7 and so on, and n rows 1 2 5 6, that
# tap lies at the left end for an even m: side p's bridge of rows 2m-1
# and 2m, and side n's head of row 2m-2, whose jump goes up from it.

# Segments shorted by a chain's fast switch, from its tap in the schematic
proc resistors::fast_tap {file device} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$device\\s+\\S+\\s+\\S+\\s+\\S+_(\\d+)\\s" $text -> m]} {
        error "resistors: no fast switch $device in $file"
    }
    if {$m % 2} { error "resistors: $device taps segment $m, not at the left end" }
    return $m
}

# The pair stands left of the ring at x, side n below and side p above,
# mirrored about the axis midway between the two taps, so both lines of
# a side match the other side's and both stay clear of the summing lanes
# above. Each tap line jogs to its tap's level at jog_x, past the output
# lanes, and each lane line runs on over the other lane. The guard rings
# join the ring's side at ring_x. Returns the axis, where the gate line
# leaves for gate_x.
proc resistors::fast_switches {cell index m rows lanes head_x jog_x x gate_x ring_x} {
    set tap_n [dict get $rows [expr {2 * $m - 2}]]
    set tap_p [expr {([dict get $rows [expr {2 * $m - 1}]] \
                      + [dict get $rows [expr {2 * $m}]]) / 2.0}]
    set axis [expr {($tap_n + $tap_p) / 2.0}]
    lassign [capacitors::mirrored_pair $cell fast [list xmfast${index}n xmfast${index}p] \
        $x $axis $gate_x] y_n y_p
    set end [expr {[dict get $lanes outn] + 0.25}]
    set stem [expr {$x - 0.235 - [capacitors::spread fast]}]

    foreach side {n p} y [list $y_n $y_p] tap [list $tap_n $tap_p] direction {1 -1} {
        set level [capacitors::diffusion fast $y $direction]

        # Tap
        set start [capacitors::stripe_out fast $x $level 1]
        rect metal3 $start [expr {$level - 0.2}] [expr {$jog_x + 0.2}] [expr {$level + 0.2}]
        rect metal3 [expr {$jog_x - 0.2}] [expr {min($level, $tap) - 0.2}] [expr {$jog_x + 0.2}] \
            [expr {max($level, $tap) + 0.2}]
        rect metal3 [expr {$jog_x - 0.2}] [expr {$tap - 0.2}] $head_x [expr {$tap + 0.2}]
        capacitors::via_stack $head_x $tap 1 3

        # Lane, outside the device
        set line [expr {$level - $direction * 0.83}]
        capacitors::stripe_via fast $x $level -1
        rect metal2 [expr {$stem - 0.16}] $line [expr {$stem + 0.16}] $level
        capacitors::via_stack $stem $line 2 3
        rect metal3 $stem [expr {$line - 0.2}] $end [expr {$line + 0.2}]
        capacitors::via_stack [dict get $lanes out$side] $line 2 3

        # Guard ring
        set rail [expr {$axis - $direction * $capacitors::pair_rail}]
        capacitors::ring_tie fast $x $y $rail $direction
        rect metal1 [expr {$x - 0.3}] [expr {$rail - 0.2}] $ring_x [expr {$rail + 0.2}]
    }
    return $axis
}

# ----------------------------------------------------------------------
# Resistor arrays
# ----------------------------------------------------------------------

proc resistors_draw {cell} {
    namespace upvar resistors vias vias
    set vias {}

    # Sizes
    set thin        0.35
    set wide        1.41
    set l_rx1       200.05
    set l_unit      42.21
    set l_r1        27.02
    set head        2.16
    set heads       4.16
    set thin_pitch  0.83
    set wide_pitch  1.89
    set band        0.5
    set clear       0.6
    set pitch       1.0
    set edge        0.9
    set thin_stub   0.15
    set wide_stub   0.2
    set fast_x      -1.5
    set fast_line   -3.5

    # R4 follows lr4 in the schematic, which is retuned whenever OTA1
    # changes; the single-strip column and its ring grow with it.
    set l_r4 [resistors::schematic_param lr4]
    if {$l_r4 < $l_r1 + 10.0} {
        error "resistors: R4 of $l_r4 um leaves no room beside R1"
    }

    # Rx1 array, x
    foreach {net k} {outp 0 outn 1 s3n 2 s3p 3} {
        set lane($net) [expr {$band + $edge + $k * $pitch}]
    }
    set x_jump_n   [expr {$lane(s3p) + $pitch}]
    set x_thin     [expr {$x_jump_n + $edge}]
    set x_thin_end [expr {$x_thin + $l_rx1 + $heads}]
    set x_jump_p   [expr {$x_thin_end + $edge}]
    set x_right    [expr {$x_jump_p + $edge + $band}]

    # Rx1 array, y
    set y_thin     [expr {$band + $clear}]
    set y_shared   [expr {$y_thin + 41 * $thin_pitch + $thin + $clear}]
    for {set i -1} {$i <= 40} {incr i} {
        set thin_row($i) [expr {$y_thin + ($i + 1) * $thin_pitch + $thin / 2.0}]
    }

    # 1.41 um array, x
    set x_ring       [expr {$lane(s3p) + $pitch}]
    set outer_x      [expr {$x_ring + $band + $edge}]
    set x_left       [expr {$outer_x + 3 * $pitch + $edge}]
    set x_left_end   [expr {$x_left + $l_unit + $heads}]
    set inner_x      [expr {$x_left_end + $edge}]
    set x_middle     [expr {$inner_x + 5 * $pitch + $edge}]
    set x_middle_end [expr {$x_middle + $l_unit + $heads}]
    set summing_x    [expr {$x_middle_end + $edge}]
    set x_single     [expr {$summing_x + 5 * $pitch + $edge}]
    set x_r1_end     [expr {$x_single + $l_r1 + $heads}]
    set x_single_end [expr {$x_single + $l_r4 + $heads}]
    set far_x        [expr {$x_single_end + $edge}]
    set x_ring_end   [expr {$far_x + $pitch + $edge + $band}]

    # 1.41 um array, y
    set y_wide       [expr {$y_shared + $band + $clear}]
    set y_ring_top   [expr {$y_wide + 11 * $wide_pitch + $wide + $clear}]
    set y_link       [expr {$y_ring_top + $band + $edge}]
    set y_top        [expr {$y_link + 4 * $pitch}]
    for {set s 0} {$s < 12} {incr s} {
        set wide_row($s) [expr {$y_wide + $s * $wide_pitch + $wide / 2.0}]
    }

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    resistors::strips $cell XRX1    $thin $l_rx1  42 $x_thin   $y_thin
    resistors::strips $cell XLEFT   $wide $l_unit 12 $x_left   $y_wide
    resistors::strips $cell XMIDDLE $wide $l_unit 12 $x_middle $y_wide
    foreach {name length slot} [list \
            XDUMMY3 $l_r4 3 \
            XR4N    $l_r4 4 \
            XR1N    $l_r1 5 \
            XR1P    $l_r1 6 \
            XR4P    $l_r4 7 \
            XDUMMY8 $l_r4 8] {
        resistors::strips $cell $name $wide $length 1 $x_single \
            [expr {$y_wide + $slot * $wide_pitch}]
    }
    load $cell

    # Tap rings
    resistors::tap_ring 0 0 $x_right [expr {$y_shared + $band}] $band {s n w e}
    resistors::tap_ring $x_ring $y_shared $x_ring_end [expr {$y_ring_top + $band}] \
        $band {n w e}

    # ------------------------------------------------------------------
    # Rx1
    # ------------------------------------------------------------------

    # Rows 0 to 39 run p n n p, so each side's twenty segments snake
    # from the left end back to it.
    set left_head  [expr {$x_thin + 1.0}]
    set right_head [expr {$x_thin_end - 1.0}]

    # Right end
    for {set k 0} {$k < 10} {incr k} {
        resistors::jump $right_head $x_jump_p \
            $thin_row([expr {4 * $k}]) $thin_row([expr {4 * $k + 3}]) $thin_stub
        resistors::bridge [expr {$x_thin_end - $head}] \
            $thin_row([expr {4 * $k + 1}]) $thin_row([expr {4 * $k + 2}]) 0.125
    }

    # Left end
    for {set k 0} {$k < 9} {incr k} {
        resistors::jump $left_head $x_jump_n \
            $thin_row([expr {4 * $k + 2}]) $thin_row([expr {4 * $k + 5}]) $thin_stub
        resistors::bridge $x_thin \
            $thin_row([expr {4 * $k + 3}]) $thin_row([expr {4 * $k + 4}]) 0.125
    }

    # Chain ends up the lane
    foreach {net i end} [list \
            outp 0  [expr {$y_link + 0.16}] \
            outn 1  [expr {$y_link + $pitch + 0.16}] \
            s3n  38 $y_top \
            s3p  39 $y_top] {
        resistors::stub $left_head $lane($net) $thin_row($i) $thin_stub
        resistors::run $lane($net) [expr {$thin_row($i) - 0.16}] $end
    }

    # Dummy rows
    foreach {i ring_y overlap} [list \
            -1 [expr {$band / 2.0}]             0.125 \
            40 [expr {$y_shared + $band / 2.0}] -0.125] {
        foreach x [list $x_thin [expr {$x_thin_end - $head}]] {
            resistors::rect metal1 [expr {$x + 0.2}] [expr {$thin_row($i) + $overlap}] \
                [expr {$x + 1.9}] $ring_y
        }
    }

    # Fast switches, and their gate line up to its pin
    set m [resistors::fast_tap $resistors::schematic xmfast1p]
    set axis [resistors::fast_switches $cell 1 $m [array get thin_row] [array get lane] \
        $left_head [expr {$lane(s3n) - 0.5}] $fast_x $fast_line [expr {$band / 2.0}]]
    resistors::run $fast_line $axis $y_top

    # ------------------------------------------------------------------
    # 1.41 um array
    # ------------------------------------------------------------------

    # Slots 1 to 10 of the unit columns, from the bottom:
    #   left    Ry1p Ry1n R2p R2n R2n R2p R2p R2n Ry1n Ry1p
    #   middle  Ry1p Ry1n R3p R3n R3n R3p R3p R3n Ry1n Ry1p
    # The single column holds R4n R1n R1p R4p in slots 4 to 7.
    foreach {name x} [list \
            left_start   [expr {$x_left + 1.0}] \
            left_end     [expr {$x_left_end - 1.0}] \
            middle_start [expr {$x_middle + 1.0}] \
            middle_end   [expr {$x_middle_end - 1.0}] \
            single_start [expr {$x_single + 1.0}] \
            single_end   [expr {$x_single_end - 1.0}] \
            r1_end       [expr {$x_r1_end - 1.0}]] {
        set head_x($name) $x
    }

    # Tracks
    foreach {net k} {o1p 0 o1n 1 ry1p_2 2 ry1n_2 3} {
        set outer($net) [expr {$outer_x + $k * $pitch}]
    }
    foreach {net k} {r2p_1 0 r2n_1 1 s2n 2 s2p 3 outn 4 outp 5} {
        set inner($net) [expr {$inner_x + $k * $pitch}]
    }
    foreach {net k} {o3n 0 o3p 1 r3p_1 2 r3n_1 3 s1n 4 s1p 5} {
        set summing($net) [expr {$summing_x + $k * $pitch}]
    }
    foreach {net k} {o1p 0 o1n 1} {
        set far($net) [expr {$far_x + $k * $pitch}]
    }
    set x_inn [expr {$x_r1_end + $edge}]
    set x_inp [expr {$x_inn + $pitch}]

    # Outer channel
    foreach {net a b} {ry1p_2 1 10 ry1n_2 2 9} {
        resistors::jump $head_x(left_start) $outer($net) $wide_row($a) $wide_row($b) $wide_stub
    }
    foreach {net s} {o1p 3 o1n 8} {
        resistors::stub $head_x(left_start) $outer($net) $wide_row($s) $wide_stub
    }
    resistors::bridge $x_left $wide_row(4) $wide_row(5) 0.4
    resistors::bridge $x_left $wide_row(6) $wide_row(7) 0.4

    # Inner channel
    foreach s {1 2 9 10} {
        resistors::rect metal1 $head_x(left_end) [expr {$wide_row($s) - $wide_stub}] \
            $head_x(middle_start) [expr {$wide_row($s) + $wide_stub}]
    }
    foreach {net a b} {r2p_1 3 6 r2n_1 5 8} {
        resistors::jump $head_x(left_end) $inner($net) $wide_row($a) $wide_row($b) $wide_stub
    }
    foreach {net s} {s2n 4 s2p 7} {
        resistors::stub $head_x(left_end) $inner($net) $wide_row($s) $wide_stub
    }
    foreach {net s} {outn 3 outp 8} {
        resistors::stub $head_x(middle_start) $inner($net) $wide_row($s) $wide_stub
    }
    resistors::bridge $x_middle $wide_row(4) $wide_row(5) 0.4
    resistors::bridge $x_middle $wide_row(6) $wide_row(7) 0.4

    # Summing channel
    foreach {net a b} {r3p_1 3 7 r3n_1 4 8} {
        resistors::jump $head_x(middle_end) $summing($net) $wide_row($a) $wide_row($b) $wide_stub
    }
    foreach {net s} {o3n 1 o3p 2 s1n 9 s1p 10} {
        resistors::stub $head_x(middle_end) $summing($net) $wide_row($s) $wide_stub
    }
    foreach {net s} {s1n 4 s1p 7} {
        resistors::stub $head_x(single_start) $summing($net) $wide_row($s) $wide_stub
    }
    foreach {net s} {s1n 5 s1p 6} {
        resistors::rect metal1 $head_x(middle_end) [expr {$wide_row($s) - $wide_stub}] \
            $head_x(single_start) [expr {$wide_row($s) + $wide_stub}]
        lappend vias [list $summing($net) $wide_row($s)]
    }

    # Far channel and the far ends of R1
    foreach {net s k} {o1p 4 2 o1n 7 3} {
        resistors::stub $head_x(single_end) $far($net) $wide_row($s) $wide_stub
        resistors::run $far($net) [expr {$wide_row($s) - 0.16}] \
            [expr {$y_link + $k * $pitch + 0.16}]
    }
    resistors::stub $head_x(r1_end) $x_inn $wide_row(5) $wide_stub
    resistors::stub $head_x(r1_end) $x_inp $wide_row(6) $wide_stub

    # Dummies
    foreach {x s} [list $x_left 0 $x_left 11 $x_middle 0 $x_middle 11] {
        set ring_y [expr {($s == 0 ? $y_shared : $y_ring_top) + $band / 2.0}]
        foreach x_head [list $x [expr {$x + $l_unit + $heads - $head}]] {
            resistors::rect metal1 [expr {$x_head + 0.2}] [expr {$wide_row($s) - 0.4}] \
                [expr {$x_head + 1.9}] $ring_y
        }
    }
    foreach s {3 8} {
        resistors::rect metal1 [expr {$x_single + 0.2}] [expr {$wide_row($s) - $wide_stub}] \
            [expr {$x_ring_end - $band / 2.0}] [expr {$wide_row($s) + $wide_stub}]
    }

    # ------------------------------------------------------------------
    # Links and pins
    # ------------------------------------------------------------------

    # Links above the array bring the Rx1 chain starts and the far ends
    # of R4 to the pins of their nets.
    foreach {net k xa xb} [list \
            outp 0 $lane(outp)  $inner(outp) \
            outn 1 $lane(outn)  $inner(outn) \
            o1p  2 $outer(o1p)  $far(o1p) \
            o1n  3 $outer(o1n)  $far(o1n)] {
        set y [expr {$y_link + $k * $pitch}]
        resistors::rect metal1 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
        lappend vias [list $xa $y] [list $xb $y]
    }

    set pins [dict create]
    foreach {net x s} [list \
            s3n  $lane(s3n)     {} \
            s3p  $lane(s3p)     {} \
            o1p  $outer(o1p)    3 \
            o1n  $outer(o1n)    8 \
            s2n  $inner(s2n)    4 \
            s2p  $inner(s2p)    7 \
            outn $inner(outn)   3 \
            outp $inner(outp)   8 \
            o3n  $summing(o3n)  1 \
            o3p  $summing(o3p)  2 \
            s1n  $summing(s1n)  4 \
            s1p  $summing(s1p)  6 \
            inn  $x_inn         5 \
            inp  $x_inp         6 \
            fast $fast_line     {}] {
        if {$s ne ""} {
            resistors::run $x [expr {$wide_row($s) - 0.16}] $y_top
        }
        dict set pins $net [resistors::pin \
            [expr {$x - 0.3}] $y_ring_top [expr {$x + 0.3}] $y_top]
    }

    # Ground
    set x_vss [expr {$x_inp + 2.0}]
    resistors::rect metal2 $x_vss $y_ring_top [expr {$x_vss + 3.0}] $y_top
    for {set k 0} {$k < 5} {incr k} {
        lappend vias [list [expr {$x_vss + 0.4 + $k * 0.55}] [expr {$y_ring_top + $band / 2.0}]]
    }
    dict set pins vss [resistors::pin $x_vss $y_ring_top [expr {$x_vss + 3.0}] $y_top]

    resistors::place_vias
    select clear
    return $pins
}

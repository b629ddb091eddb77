# ----------------------------------------------------------------------
# stage.tcl    Stage assembly shared by the drawn stages
# ----------------------------------------------------------------------
# A stage script draws its network pieces, then calls stage::build with
# its cell, its schematic and the OTA instances that stand above the
# channel. The OTAs are drawn here from their schematic parameters.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source $here/ota.tcl

namespace eval stage {

    # Ports of ota_core in the order of its subcircuit
    variable ota_ports {inp inn dp dn outp outn lsense lgate vcm bias vdd vss}

    # Stage being built
    variable cell       ""
    variable schematic  ""
    variable otas       {}

    # Dimensions in um
    variable piece_gap      12.0
    variable channel_gap    3.0
    variable pad_height     1.2
    variable track_first    4.0
    variable track_pitch    1.6
    variable wire           0.6
    variable supply_wire    2.0
    variable via_pitch      0.8
    variable strap          2.0
    variable shield_strap   0.8
    variable drop_offset    3.0
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
# The drawing reads the stage's schematic for its ports and for the nets
# and parameters of each OTA, so it has no second copy of either.

proc stage::lines {} {
    variable schematic
    set file [open $schematic]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

proc stage::ports {} {
    variable cell
    foreach line [lines] {
        if {[lrange $line 0 1] eq [list .subckt $cell]} {return [lrange $line 2 end]}
    }
    error "no .subckt $cell in $stage::schematic"
}

proc stage::instance {name} {
    variable ota_ports
    foreach line [lines] {
        if {[lindex $line 0] ne $name} continue
        set words [lrange $line 1 end]
        set found [lsearch $words ota_core]
        set nets [dict create]
        foreach port $ota_ports net [lrange $words 0 [expr {$found - 1}]] {
            dict set nets $port $net
        }
        set params [dict create]
        foreach word [lrange $words [expr {$found + 1}] end] {
            lassign [split $word =] key value
            dict set params $key $value
        }
        return [list $nets $params]
    }
    error "no instance $name of ota_core in $stage::schematic"
}

# ----------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------
# Rectangles come from geometry.tcl and via stacks from the OTA piece
# (ota::stack), so the pieces and the wiring share one set of enclosures.

# Width, height and lower-left corner of a cell in um
proc stage::size {name} {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    return [list [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}] \
                 [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
}

# Pins of a piece renamed to the stage's nets and moved by x y
proc stage::moved {pins nets x y} {
    set moved [dict create]
    dict for {port rectangles} $pins {
        set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}]
        foreach rectangle $rectangles {
            lassign $rectangle layer x1 y1 x2 y2
            dict lappend moved $net [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] \
                                         [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
    }
    return $moved
}

# Places a piece in the stage with its origin at x y
proc stage::place {piece x y} {
    variable cell
    load $cell
    box 0 0 0 0
    getcell $piece child 0 0 parent [geometry::um $x] [geometry::um $y]
    select clear
}

# ----------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------
# Every net with a pin on more than one piece, and each supply, gets a
# metal3 track of its own. Pins above reach their track by metal2 and pins
# below by metal4, so no two stubs can cross.
#
# From the bottom the channel holds vss, the differential pairs, vdd, and
# then vcm and the control lines. The p wire of each pair lies below its
# n wire, both as long as the longer of the two, and a narrow vss shield
# runs on either side of every pair. Each pair thus sees the same
# full-length quiet wire on either side, and its two summing or output
# nodes couple alike (review finding S3).

# Differential pairs among the shared nets, as {p n}
proc stage::pairs {nets} {
    set pairs {}
    foreach net [lsort $nets] {
        if {![regexp {^(.*)p$} $net -> base]} continue
        if {"${base}n" in $nets} {lappend pairs [list $net ${base}n]}
    }
    return $pairs
}

# Returns the track list bottom first, each {name net width}, where the
# name is the net itself or shield_K for a vss shield.
proc stage::order {pieces} {
    variable wire
    variable supply_wire

    set count [dict create]
    dict for {piece pins} $pieces {
        dict for {net rectangles} $pins {
            if {[lindex $rectangles 0 0] eq "metal2"} {dict incr count $net}
        }
    }
    set shared {}
    dict for {net found} $count {
        if {$found > 1 && $net ni {vss vdd}} {lappend shared $net}
    }
    set pairs [pairs $shared]
    set paired [concat {*}$pairs]

    set order [list [list vss vss $supply_wire] [list shield_0 vss $wire]]
    set k 0
    foreach pair $pairs {
        foreach net $pair {lappend order [list $net $net $wire]}
        lappend order [list shield_[incr k] vss $wire]
    }
    lappend order [list vdd vdd $supply_wire]
    foreach net [lsort $shared] {
        if {$net ni $paired} {lappend order [list $net $net $wire]}
    }
    return $order
}

# Track centres by name, from the order
proc stage::tracks {order} {
    variable track_first
    variable track_pitch
    variable wire
    set tracks [dict create]
    set y $track_first
    foreach track $order {
        lassign $track name net width
        dict set tracks $name [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + $track_pitch - $wire}]
    }
    return $tracks
}

proc stage::channel_height {tracks} {
    variable wire
    variable channel_gap
    set top [lindex [lsort -real [dict values $tracks]] end]
    return [expr {$top + $wire / 2.0 + $channel_gap}]
}

# Stubs from every pin to its track, one via stack every via_pitch across
# a wide pin. Returns the x of every stack on each track.
proc stage::stubs {pieces tracks} {
    variable otas
    variable via_pitch
    variable pad_height

    set reach [dict create]
    dict for {piece pins} $pieces {
        set above [expr {"x$piece" in $otas}]
        dict for {net rectangles} $pins {
            if {![dict exists $tracks $net]} continue
            set track [dict get $tracks $net]
            foreach rectangle $rectangles {
                lassign $rectangle layer x1 y1 x2 y2
                if {$layer ne "metal2"} continue

                set count [expr {max(1, int(($x2 - $x1) / $via_pitch))}]
                set step [expr {($x2 - $x1) / $count}]
                if {$above} {
                    geometry::rect metal2 $x1 $track $x2 $y1
                } else {
                    set pad [expr {$y2 + $pad_height}]
                    geometry::rect metal2 $x1 $y2 $x2 $pad
                    geometry::rect metal4 $x1 $pad $x2 $track
                }
                for {set k 0} {$k < $count} {incr k} {
                    set x [expr {$x1 + ($k + 0.5) * $step}]
                    dict lappend reach $net $x
                    if {$above} {
                        ota::stack $x $track 2 3
                    } else {
                        ota::stack $x $pad 2 4
                        ota::stack $x $track 3 4
                    }
                }
            }
        }
    }
    return $reach
}

# ----------------------------------------------------------------------
# Supplies of the OTAs
# ----------------------------------------------------------------------
# The vss rails along the bottoms of the OTAs join across the gaps and
# drop to the vss track in the first gap. The vdd rails along their tops
# join in a bar above the row, which drops to the vdd track through the
# last gap, crossing the vss rail there in metal2. With one gap both
# drops share it. Returns the drops.

proc stage::supplies {pieces gaps tops tracks} {
    variable otas
    variable strap
    variable drop_offset

    set vdd_rails {}
    foreach name $otas {
        set pins [dict get $pieces [string range $name 1 end]]
        lassign [lindex [dict get $pins vss] 0] layer x1 vss_bottom x2 vss_top
        lappend vdd_rails {*}[dict get $pins vdd]
    }
    foreach gap $gaps {
        lassign $gap x1 x2
        geometry::rect metal1 $x1 $vss_bottom $x2 $vss_top
    }

    set bar_bottom [expr {[tcl::mathfunc::max {*}$tops] + $strap}]
    set bar_top [expr {$bar_bottom + $strap}]
    geometry::rect metal1 [lindex $vdd_rails 0 1] $bar_bottom [lindex $vdd_rails end 3] $bar_top
    foreach rectangle $vdd_rails {
        lassign $rectangle layer x1 y1 x2 y2
        geometry::rect metal1 $x1 $y2 [expr {$x1 + $strap}] $bar_bottom
    }

    set offset [expr {[llength $gaps] == 1 ? $drop_offset : 0.0}]
    set reach [dict create]
    foreach net {vss vdd} gap [list [lindex $gaps 0] [lindex $gaps end]] \
            shift [list [expr {-$offset}] $offset] \
            rail [list [expr {($vss_bottom + $vss_top) / 2.0}] \
                       [expr {($bar_bottom + $bar_top) / 2.0}]] {
        lassign $gap x1 x2
        set centre [expr {($x1 + $x2) / 2.0 + $shift}]
        set track [dict get $tracks $net]
        geometry::rect metal2 [expr {$centre - $strap / 2.0}] $track [expr {$centre + $strap / 2.0}] $rail
        foreach step {-0.6 0.0 0.6} {
            ota::stack [expr {$centre + $step}] $rail 1 2
            ota::stack [expr {$centre + $step}] $track 2 3
        }
        dict lappend reach $net [expr {$centre - 0.6}] [expr {$centre + 0.6}]
    }
    return $reach
}

# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------
# below: the network pieces under the channel, each {cell pins}, already
# drawn. Writes the stage to output as GDS.

proc stage::build {name file instances below output} {
    variable cell
    variable schematic
    variable otas
    variable piece_gap
    variable wire
    variable supply_wire
    variable shield_strap
    set cell $name
    set schematic $file
    set otas $instances

    # pieces, OTAs above the channel and the network below
    set above {}
    foreach instance $otas {
        lassign [instance $instance] nets params
        set piece [string range $instance 1 end]
        lappend above $piece [ota_draw $piece $params] $nets
    }
    set network {}
    foreach {piece pins} $below {lappend network $piece $pins {}}

    set unplaced [dict create]
    foreach {piece pins nets} [concat $above $network] {
        dict set unplaced $piece [moved $pins $nets 0 0]
    }
    set order [order $unplaced]
    set tracks [tracks $order]
    set channel [channel_height $tracks]

    # placement, OTA bottoms and network tops on the channel's edges, each
    # piece by its lower-left corner, which a piece may draw left of its
    # origin
    load $cell
    select top cell
    erase *
    set pieces [dict create]
    set gaps {}
    set tops {}
    set x 0.0
    foreach {piece pins nets} $above {
        lassign [size $piece] width height left bottom
        set origin_x [expr {$x - $left}]
        set origin_y [expr {$channel - $bottom}]
        place $piece $origin_x $origin_y
        dict set pieces $piece [moved $pins $nets $origin_x $origin_y]
        lappend gaps [list [expr {$x + $width}] [expr {$x + $width + $piece_gap}]]
        lappend tops [expr {$channel + $height}]
        set x [expr {$x + $width + $piece_gap}]
    }
    set gaps [lrange $gaps 0 end-1]
    set x 0.0
    foreach {piece pins nets} $network {
        lassign [size $piece] width height left bottom
        set origin_x [expr {$x - $left}]
        set origin_y [expr {-$height - $bottom}]
        place $piece $origin_x $origin_y
        dict set pieces $piece [moved $pins $nets $origin_x $origin_y]
        set x [expr {$x + $width + $piece_gap}]
    }
    load $cell

    # wiring
    set reach [stubs $pieces $tracks]
    dict for {net xs} [supplies $pieces $gaps $tops $tracks] {
        dict lappend reach $net {*}$xs
    }

    # Track ends. The supplies and shields run the whole channel from
    # the shield strap at its left end, and both wires of a pair run as
    # far as the longer of the two.
    set all [concat {*}[dict values $reach]]
    set strap_left [expr {[tcl::mathfunc::min {*}$all] - 0.5 - 0.4 - $shield_strap}]
    set right [expr {[tcl::mathfunc::max {*}$all] + 0.5}]
    set span [dict create]
    foreach track $order {
        lassign $track label net width
        if {$net in {vss vdd}} {
            dict set span $label [list $strap_left $right]
        } else {
            set xs [dict get $reach $net]
            if {[regexp {^(.*)[pn]$} $net -> base] && [dict exists $reach ${base}p] \
                    && [dict exists $reach ${base}n] && [dict exists $tracks ${base}p] \
                    && [dict exists $tracks ${base}n]} {
                set xs [concat [dict get $reach ${base}p] [dict get $reach ${base}n]]
            }
            dict set span $label [list [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] \
                                       [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
        }
    }
    set shield_top [dict get $tracks vss]
    foreach track $order {
        lassign $track label net width
        lassign [dict get $span $label] left end
        set y [dict get $tracks $label]
        set half [expr {$width / 2.0}]
        geometry::rect metal3 $left [expr {$y - $half}] $end [expr {$y + $half}]
        if {$net eq "vss"} {set shield_top [expr {max($shield_top, $y)}]}
    }

    # Shield strap in metal2 at the left end, below vdd
    set strap_right [expr {$strap_left + $shield_strap}]
    set strap_x [expr {($strap_left + $strap_right) / 2.0}]
    geometry::rect metal2 $strap_left [expr {[dict get $tracks vss] - 0.3}] \
        $strap_right [expr {$shield_top + 0.3}]
    foreach track $order {
        lassign $track label net width
        if {$net eq "vss"} {ota::stack $strap_x [dict get $tracks $label] 2 3}
    }

    # ports, each labelled on its track or else on its pin
    foreach net [ports] {
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            set left [lindex [dict get $span $net] 0]
            if {$net in {vss vdd}} {set left [expr {$strap_right + 0.4}]}
            set label [list metal3 $left [expr {$y - 0.3}] [expr {$left + 0.6}] [expr {$y + 0.3}]]
        } else {
            set label {}
            dict for {piece pins} $pieces {
                if {[dict exists $pins $net]} {set label [lindex [dict get $pins $net] 0]}
            }
            if {$label eq ""} {error "port $net has no pin in any piece"}
        }
        lassign $label layer x1 y1 x2 y2
        geometry::rect $layer $x1 $y1 $x2 $y2
        label $net c $layer
        port make
    }

    select top cell
    lassign [size $cell] width height
    puts [format "%s: %.1f by %.1f um, %d tracks" $cell $width $height [llength $order]]
    load $cell
    gds write $output
}

# Magic leaves a failed script with exit status 0, so a stage script
# runs its body through here, which exits 1 on a failure.
proc stage::run {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    quit -noprompt
}

# ----------------------------------------------------------------------
# biquad.tcl    Biquad stage assembled from its drawn pieces
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/biquad.tcl OUTPUT.gds

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source $here/ota.tcl
source $here/resistors.tcl
source $here/capacitors.tcl

namespace eval stage {

    # Ports of ota_core in the order of its subcircuit
    variable ota_ports {inp inn dp dn outp outn lsense lgate vcm bias vdd vss}
    variable otas      {xota1 xota2 xint1}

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
}

# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
# The drawing reads cells/biquad.sp for the ports of the stage and for the
# nets and parameters of each OTA, so it has no second copy of either.

proc stage::schematic {} {
    set file [open [file join $::root cells biquad.sp]]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

proc stage::ports {} {
    foreach line [schematic] {
        if {[lrange $line 0 1] eq {.subckt biquad}} {return [lrange $line 2 end]}
    }
    error "no .subckt biquad in cells/biquad.sp"
}

proc stage::instance {name} {
    variable ota_ports
    foreach line [schematic] {
        if {[lindex $line 0] ne $name} continue
        set words [lrange $line 1 end]
        set cell [lsearch $words ota_core]
        set nets [dict create]
        foreach port $ota_ports net [lrange $words 0 [expr {$cell - 1}]] {
            dict set nets $port $net
        }
        set params [dict create]
        foreach word [lrange $words [expr {$cell + 1}] end] {
            lassign [split $word =] key value
            dict set params $key $value
        }
        return [list $nets $params]
    }
    error "no instance $name of ota_core in cells/biquad.sp"
}

# ----------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------
# Rectangles come from geometry.tcl and via stacks from the OTA piece
# (ota::stack), so the pieces and the wiring share one set of enclosures.

# Width and height of a cell in um
proc stage::size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    return [list [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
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

# Places a piece in biquad with its lower-left corner at x y
proc stage::place {cell x y} {
    load biquad
    box 0 0 0 0
    getcell $cell child 0 0 parent [geometry::um $x] [geometry::um $y]
    select clear
}

# ----------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------
# Every net with a pin on more than one piece, and each supply, gets a
# metal3 track of its own. Pins above reach their track by metal2 and pins
# below by metal4, so no two stubs can cross. Returns the track centres.

proc stage::tracks {pieces} {
    variable track_first
    variable track_pitch
    variable wire
    variable supply_wire

    set count [dict create]
    dict for {cell pins} $pieces {
        dict for {net rectangles} $pins {
            if {[lindex $rectangles 0 0] eq "metal2"} {dict incr count $net}
        }
    }
    set shared {vss vdd}
    foreach net [lsort [dict keys $count]] {
        if {[dict get $count $net] > 1 && $net ni $shared} {lappend shared $net}
    }

    set tracks [dict create]
    set y $track_first
    foreach net $shared {
        set width [expr {$net in {vdd vss} ? $supply_wire : $wire}]
        dict set tracks $net [expr {$y + $width / 2.0}]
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
    dict for {cell pins} $pieces {
        set above [expr {"x$cell" in $otas}]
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
# second gap, crossing the vss rail there in metal2. Returns the drops.

proc stage::supplies {pieces gaps tops tracks} {
    variable otas
    variable strap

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

    set reach [dict create]
    foreach net {vss vdd} gap $gaps rail [list [expr {($vss_bottom + $vss_top) / 2.0}] \
                                               [expr {($bar_bottom + $bar_top) / 2.0}]] {
        lassign $gap x1 x2
        set centre [expr {($x1 + $x2) / 2.0}]
        set track [dict get $tracks $net]
        geometry::rect metal2 [expr {$centre - $strap / 2.0}] $track [expr {$centre + $strap / 2.0}] $rail
        foreach offset {-0.6 0.0 0.6} {
            ota::stack [expr {$centre + $offset}] $rail 1 2
            ota::stack [expr {$centre + $offset}] $track 2 3
        }
        dict lappend reach $net [expr {$centre - 0.6}] [expr {$centre + 0.6}]
    }
    return $reach
}

# ----------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------

proc stage::build {output} {
    variable otas
    variable piece_gap
    variable wire
    variable supply_wire

    # pieces, OTAs above the channel and the network below
    set above {}
    foreach name $otas {
        lassign [instance $name] nets params
        set cell [string range $name 1 end]
        lappend above $cell [ota_draw $cell $params] $nets
    }
    set below [list resistors [resistors_draw resistors] {} capacitors [capacitors_draw capacitors] {}]

    set unplaced [dict create]
    foreach {cell pins nets} [concat $above $below] {
        dict set unplaced $cell [moved $pins $nets 0 0]
    }
    set tracks [tracks $unplaced]
    set channel [channel_height $tracks]

    # placement, OTA bottoms and network tops on the channel's edges
    load biquad
    select top cell
    erase *
    set pieces [dict create]
    set gaps {}
    set tops {}
    set x 0.0
    foreach {cell pins nets} $above {
        lassign [size $cell] width height
        place $cell $x $channel
        dict set pieces $cell [moved $pins $nets $x $channel]
        lappend gaps [list [expr {$x + $width}] [expr {$x + $width + $piece_gap}]]
        lappend tops [expr {$channel + $height}]
        set x [expr {$x + $width + $piece_gap}]
    }
    set gaps [lrange $gaps 0 end-1]
    set x 0.0
    foreach {cell pins nets} $below {
        lassign [size $cell] width height
        place $cell $x [expr {-$height}]
        dict set pieces $cell [moved $pins $nets $x [expr {-$height}]]
        set x [expr {$x + $width + $piece_gap}]
    }
    load biquad

    # wiring
    set reach [stubs $pieces $tracks]
    dict for {net xs} [supplies $pieces $gaps $tops $tracks] {
        dict lappend reach $net {*}$xs
    }
    set extent [dict create]
    dict for {net y} $tracks {
        set half [expr {($net in {vdd vss} ? $supply_wire : $wire) / 2.0}]
        set left [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.5}]
        set right [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.5}]
        geometry::rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        dict set extent $net $left
    }

    # ports, each labelled on its track or else on its pin
    foreach net [ports] {
        if {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            set left [dict get $extent $net]
            set label [list metal3 $left [expr {$y - 0.3}] [expr {$left + 0.6}] [expr {$y + 0.3}]]
        } else {
            set label {}
            dict for {cell pins} $pieces {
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
    lassign [size biquad] width height
    puts [format "biquad: %.1f by %.1f um, %d tracks" $width $height [dict size $tracks]]
    load biquad
    gds write $output
}

# Magic leaves a failed script with exit status 0, so failures exit here.
if {[catch {stage::build [lindex $argv end]} message]} {
    puts stderr "biquad.tcl: $message"
    exit 1
}
quit -noprompt

# ----------------------------------------------------------------------
# antenna.tcl    Magic's antenna check of a drawn stage
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/antenna.tcl STAGE.gds STAGE SCALE
#
# Extracts the stage and runs antennacheck under the kit's rules, and
# exits 1 on any violation. It then runs the check again under rules
# scaled by SCALE, in debug mode, which prints every gate above that
# share of its limit on stderr for chirlev.antenna to read, since the
# check itself prints no ratio of a gate that passes.

set layout [lindex $argv end-2]
set cell   [lindex $argv end-1]
set scale  [lindex $argv end]

# Kit's tech file with every antenna ratio multiplied by scale
proc scaled_tech {scale output} {
    set file [open [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]
    set text [read $file]
    close $file
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^(\s*antenna\s+\S+\s+(?:sidewall|surface))\s+(.*)$} $line -> head values]} {
            set scaled {}
            foreach value $values {
                lappend scaled [expr {$value eq "none" ? "none" : $value * $scale}]
            }
            set line "$head $scaled"
            incr found
        }
        lappend lines $line
    }
    if {$found == 0} {error "no antenna rules in the kit's tech file"}
    set file [open $output w]
    puts -nonewline $file [join $lines \n]
    close $file
}

if {[catch {
    # kit's rules
    gds read $layout
    load $cell
    select top cell
    extract all
    antennacheck
    set violations [feedback count]
    puts "$cell: $violations antenna violations under the kit's rules"
    if {$violations > 0} {
        feedback save ${cell}_antenna.txt
        error "antenna violations, listed in ${cell}_antenna.txt"
    }

    # scaled rules, reusing the extraction
    scaled_tech $scale ${cell}_antenna.tech
    tech load ${cell}_antenna.tech -noprompt
    gds read $layout
    load $cell
    select top cell
    antennacheck debug
    antennacheck
    puts "$cell: [feedback count] areas flagged at $scale of the kit's limits"
} message]} {
    puts stderr "antenna.tcl: $message"
    exit 1
}
quit -noprompt

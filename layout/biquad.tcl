# ----------------------------------------------------------------------
# biquad.tcl    Biquad stage assembled from its drawn pieces
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/biquad.tcl OUTPUT.gds

source [file join [file dirname [file normalize [info script]]] stage.tcl]
source $here/resistors.tcl
source $here/capacitors.tcl

stage::run biquad.tcl {
    set below [list \
        resistors  [resistors_draw resistors] \
        capacitors [capacitors_draw capacitors]]
    stage::build biquad [file join $root cells biquad.sp] {xota1 xota2 xint1} $below \
        [lindex $argv end]
}

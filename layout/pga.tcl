# ----------------------------------------------------------------------
# pga.tcl    PGA stage assembled from its drawn pieces
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/pga.tcl OUTPUT.gds

source [file join [file dirname [file normalize [info script]]] stage.tcl]
source $here/pga_resistors.tcl
source $here/pga_capacitors.tcl

stage::run pga.tcl {
    set below [list \
        pga_resistors  [pga_resistors_draw pga_resistors] \
        pga_capacitors [pga_capacitors_draw pga_capacitors]]
    stage::build pga [file join $root cells pga.sp] {xota xint2} $below [lindex $argv end]
}

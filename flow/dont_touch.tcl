#-------------------------------------------------------------------------------
# dont_touch.tcl    keeps the delay cells and the done gate
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] kept_cells.tcl]

foreach name $kept_cells {
    set kept_cell [get_cells $name]
    if {[llength $kept_cell] != 1} {
        error "$name is missing from the netlist"
    }
    set_dont_touch $kept_cell
}

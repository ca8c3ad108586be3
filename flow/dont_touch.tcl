#-------------------------------------------------------------------------------
# dont_touch.tcl    keeps the completion delay cell
#-------------------------------------------------------------------------------
set delay_cell [get_cells completion_delay]
if {[llength $delay_cell] != 1} {
    error "completion_delay is missing from the netlist"
}
set_dont_touch $delay_cell

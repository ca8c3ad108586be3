#-------------------------------------------------------------------------------
# final_check.tcl    delay cell present, kept and supplied
#-------------------------------------------------------------------------------
set delay_cell [[ord::get_db_block] findInst completion_delay]
if {$delay_cell eq "NULL"} {
    error "completion_delay is missing from the routed design"
}
if {![$delay_cell isDoNotTouch]} {
    error "completion_delay has lost its dont_touch mark"
}
foreach pin {VDD VSS} {
    set net [[$delay_cell findITerm $pin] getNet]
    if {$net eq "NULL" || [$net getName] ne $pin} {
        error "completion_delay/$pin is not on the $pin net"
    }
}

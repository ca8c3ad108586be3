#-------------------------------------------------------------------------------
# final_check.tcl    kept cells present, marked and supplied
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] kept_cells.tcl]

foreach name $kept_cells {
    set kept_cell [[ord::get_db_block] findInst $name]
    if {$kept_cell eq "NULL"} {
        error "$name is missing from the routed design"
    }
    if {![$kept_cell isDoNotTouch]} {
        error "$name has lost its dont_touch mark"
    }
    foreach pin {VDD VSS} {
        set net [[$kept_cell findITerm $pin] getNet]
        if {$net eq "NULL" || [$net getName] ne $pin} {
            error "$name/$pin is not on the $pin net"
        }
    }
}

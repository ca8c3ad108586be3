#-------------------------------------------------------------------------------
# pdn_release.tcl    lifts dont_touch for the supply connection
#-------------------------------------------------------------------------------
source [file join [file dirname [info script]] kept_cells.tcl]

unset_dont_touch [get_cells $kept_cells]

#-------------------------------------------------------------------------------
# pdn_release.tcl    lifts dont_touch for the supply connection
#-------------------------------------------------------------------------------
unset_dont_touch [get_cells completion_delay]

#-------------------------------------------------------------------------------
# kept_cells.tcl    cells that the flow must leave as drawn in the RTL
#-------------------------------------------------------------------------------
set kept_cells {completion_delay done_match done_gate done_driver done_delay_1 done_delay_2 done_delay_3 done_delay_4}

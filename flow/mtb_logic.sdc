#-------------------------------------------------------------------------------
# mtb_logic.sdc    timing constraints of the capture logic
#-------------------------------------------------------------------------------
current_design mtb_logic

# Input events and conversion time (ns)
# The conversion, first rising input edge to completion, is shortest at
# ff_cold and longest at ss_cold. The grants hand over after the first
# falling input edge, half a period after the first rising one.
#
# The bounds hold the converter bench's conversions with a margin. Its runs
# from the periodic state, the range's ends at +-31.5 LSB among them, took
# 2.29 ns at the least (ff_cold, near dt = 0) and 6.31 ns at the most
# (ss_cold, at the ends), in the CI run of commit bb58473 (extracted array).
set period          25.0
set conversion_min  2.1
set conversion_max  7.6
set hand_over       [expr {$period / 2 - $conversion_max}]

#-------------------------------------------------------------------------------
# Clocks
#-------------------------------------------------------------------------------
# Each clock starts at the gate that forms it, s | r and q1[0] | q2_0, because
# a port cannot be a clock and timed data at once (STA-0441) and q1[0] is both.
proc driver_pin {net} {
    set pins [get_pins -of_objects [get_nets $net] -filter "direction == output"]
    if {[llength $pins] != 1} {
        error "net $net has [llength $pins] drivers"
    }
    return $pins
}

create_clock -name first_edge -period $period \
    -waveform [list 0 [expr {$period / 2}]] [driver_pin first_edge]

# The completion follows the first edge by one conversion at the earliest,
# which times the arming flop against the capture flops.
create_clock -name completion -period $period \
    -waveform [list $conversion_min [expr {$conversion_min + $period / 2}]] [driver_pin completion_raw]

# Propagated from synthesis on, because the capture edge is the delay cell's
# output and an ideal clock would drop the delay that the grant setup needs.
set_propagated_clock [all_clocks]

# Drivers
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

#-------------------------------------------------------------------------------
# Grants
#-------------------------------------------------------------------------------
# q1 settles no later than the completion forms and holds until the hand-over,
# taken at ss_cold for every corner. Setup and hold are both checked on the
# completion edge that the grants belong to, setup as latest grant against
# earliest delayed completion, hold against the hand-over.
set grants [get_ports {q1[*]}]
set_input_delay -clock completion -max 0.0        $grants
set_input_delay -clock completion -min $hand_over $grants
set_multicycle_path -setup  0 -from $grants
set_multicycle_path -hold  -1 -from $grants

# The hand-over raises the completion again, as early as hand_over after the
# capture, so paths between the capture flops get that long and not a period.
set capture_flops [all_registers -clock completion]
set_max_delay $hand_over -from $capture_flops -to $capture_flops

#-------------------------------------------------------------------------------
# Reset
#-------------------------------------------------------------------------------
# rst_n is released while S and R idle low, with no completion pending.
set_false_path -from [get_ports rst_n]

#-------------------------------------------------------------------------------
# Outputs
#-------------------------------------------------------------------------------
# A reader clocks code on the rising edge of done, or samples code, valid and
# done at the first falling input edge, which comes hand_over after the
# completion at the earliest. Every output settles by then. The negative
# output delay with a zero-cycle setup places that requirement after the
# launching completion.
set outputs [get_ports {code[*] valid done}]
set_output_delay -clock completion -max [expr {-$hand_over}] $outputs
set_multicycle_path -setup 0 -from [get_clocks completion] -to $outputs

# done rises no earlier than a reader's setup after the last code bit, which
# is checked within each corner. The kit flop's setup at the slow corner is
# 0.23 ns.
set reader_setup 0.3
foreach bit {0 1 2 3 4 5} {
    set_data_check -rise_from [get_ports done] -to [get_ports "code\[$bit\]"] -setup $reader_setup
}

# Only the delayed capture toggle raises done. The first edge can only lower
# it, so that rise is a false path. valid rises once, at the first capture
# while match is still low, and falls only in reset, so its arc through the
# done gate is disabled and the data check cannot take it for done's rise.
set_false_path -from [get_clocks first_edge] -rise_through [get_ports done]
set_disable_timing -from A -to Y [get_cells done_gate]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

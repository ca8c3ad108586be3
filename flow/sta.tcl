#-------------------------------------------------------------------------------
# sta.tcl    routed mtb_logic at one corner in OpenSTA
#-------------------------------------------------------------------------------
# A session holds one corner's Liberty only. With both corners loaded, the
# clock latency through the delay cell mixed slow and fast delays.
foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        error "$name is not set or not readable"
    }
}

# Design
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design mtb_logic
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
report_parasitic_annotation

# Paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -from [get_ports {q1[*]}] -format full_clock_expanded -digits 4
report_checks -path_delay max -from [get_clocks first_edge] -to [get_clocks completion] -digits 4
report_checks -path_delay max -to [get_ports {code[*] valid done}] -group_path_count 3 \
    -format full_clock_expanded -digits 4
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Code valid time
# Latest arrival at a code bit after the completion edge that launched it,
# with the late derate.
set completion_rise [lindex [[get_clocks completion] waveform] 0]
set latest ""
foreach path_end [find_timing_paths -path_delay max -from [get_clocks completion] -to [get_ports {code[*]}] \
                      -group_path_count 100 -endpoint_path_count 10] {
    set arrival [$path_end data_arrival_time]
    if {$latest eq "" || $arrival > $latest} {
        set latest $arrival
    }
}
if {$latest eq ""} {
    error "no timed path from the completion to the code"
}

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts [format "code valid %.4f ns after completion" [expr {($latest - $completion_rise) * 1e9}]]

# The flow's own report is not derated, so the routed design is timed again
# here, one corner a session, on the flow's own OpenRCX extraction.
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set views {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_liberty $kit_lib/[dict get $views $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

set ::clock_tree_built 1
source $::env(PLL_CONTROL_SDC)
set_propagated_clock [all_clocks]

# set_load in the SDC takes effect on annotated nets only once the SPEF is read again
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4

puts [format "derated %s setup_slack_ns %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "derated %s hold_slack_ns %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# Release delay of each bounded port, from the reference edge that launched it.
# A max_delay path's arrival counts from its launching edge, rising or falling.
foreach port {div_reset hold_n pump_enable} {
    set worst ""
    foreach end [find_timing_paths -to [get_ports $port] -path_delay max -group_path_count 8 \
                     -endpoint_path_count 8] {
        if {![$end is_path_delay]} {
            error "$port has a path outside its release bound"
        }
        set delay [sta::time_sta_ui [$end data_arrival_time]]
        if {$worst eq "" || $delay > $worst} { set worst $delay }
    }
    if {$worst eq ""} { error "no timed path to $port" }
    puts [format "derated %s release_delay_ns %s %.4f" $corner $port $worst]
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design adc_logic
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# with the tool's default activity, since no switching activity is set
report_power -digits 4

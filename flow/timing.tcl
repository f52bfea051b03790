read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

# the input pins that the routed netlist hangs on code and clk, which load the macro's pins
if { $::env(TIMING_STEP) == "pins" } {
  foreach port [get_ports {code* clk}] {
    foreach pin [get_pins -of_objects [get_nets [get_full_name $port]]] {
      puts "port [get_full_name $port]: [get_full_name $pin] [get_name [get_lib_cells -of_objects [get_cells -of_objects $pin]]]"
    }
  }
  exit
}

read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)

if { ![check_setup -verbose] } {
  error "the constraints leave paths unclocked or unconstrained"
}
report_clock_latency
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_checks -from [get_ports code*] -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "code_hold_slack_ns = [format %.4f [get_property [find_timing_paths -from [get_ports code*] -path_delay min] slack]]"

# clk to phase and bubble: the required times are 1.6 ns (late) and 0 (early) after the clock edge
puts "output_max_ns = [format %.4f [expr {1.6 - [get_property [find_timing_paths -to [get_ports {phase* bubble}] -path_delay max] slack]}]]"
puts "output_min_ns = [format %.4f [get_property [find_timing_paths -to [get_ports {phase* bubble}] -path_delay min] slack]]"

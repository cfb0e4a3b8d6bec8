# Routed slack at one corner, with only that corner's Liberty loaded
foreach name {FLOW_LIB FLOW_ODB FLOW_RULES FLOW_SDC FLOW_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
}
set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

# Parasitics
# The extraction rules hold no via resistance, and the database keeps what the flow's
# setRC.tcl gave, so every cut takes the kit's nominal value here.
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
  [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $out.spef
read_spef $out.spef

# Constraints
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
sta::set_recovery_removal_checks_enabled 1

# Checks
check_setup -verbose > $out.check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.electrical.rpt

write_sdc $out.sdc

puts "FLOW corner $::env(FLOW_LIB)"
puts "FLOW period_ns [format %.4f [get_property [get_clocks clk] period]]"
puts "FLOW setup_slack_ns [format %.4f [worst_slack -max]]"
puts "FLOW hold_slack_ns [format %.4f [worst_slack -min]]"
puts "FLOW antenna_nets [check_antennas -report_file $out.antenna.rpt]"
puts "FLOW end"

set corner $::env(CTRL_CORNER)
set out $::env(CTRL_OUT)

read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)

# parasitics of the routed layout at this corner's RC
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(CTRL_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)

# unclocked or unconstrained endpoints void the slack
check_setup -verbose > $out/$corner.check_setup.rpt
report_parasitic_annotation -report_unannotated > $out/$corner.annotation.rpt

# a driver without parasitics counts only where it drives a net (tie and dummy clock-load outputs drive none)
set unannotated 0
set listing [open $out/$corner.annotation.rpt]
foreach line [split [read $listing] "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {[llength $net] && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
    puts "unannotated net at $name"
    incr unannotated
  }
}
close $listing

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set antenna [check_antennas -report_file $out/$corner.antenna.rpt]

puts "ctrl timing $corner: setup_slack_ns $setup hold_slack_ns $hold antenna_nets $antenna unannotated_nets $unannotated"

# Routed timing of the sequencer at one corner, in OpenSTA

foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
}

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Design
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design sequencer
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Annotation
# A driver with nothing on its net (a dummy clock load, an unused tie output)
# has no parasitics to annotate. Any other unannotated driver is an error.
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set missing 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set net [[get_pins $name] net]
  if {$net ne "NULL" && ([llength [get_pins -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0)} {
    puts "no parasitics on the loaded net of $name"
    incr missing
  }
}
puts "loaded nets without parasitics $missing"

# Constraints
sta::with_output_to_variable problems { check_setup -verbose }
puts $problems
puts "constraint warnings [regexp -all -line {^Warning} $problems]"

# Paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Summary
puts "corner $::env(FLOW_CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

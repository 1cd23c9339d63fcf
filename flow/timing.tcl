set results $::env(FLOW_RESULTS)
foreach name {6_final.odb 6_final.spef} {
  if {![file exists $results/$name]} {
    puts stderr "timing: $results/$name is missing"
    exit 1
  }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# A driver whose output is left open needs none.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
    incr unannotated
  }
}
puts "unannotated_loaded_drivers = $unannotated"

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay $::env(FLOW_CHECK) -digits 3

# LOGIC CELLS
# Fill cells carry no logic and are left out.
set count 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr count
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cell_count = $count"
puts "area_um2 = [format %.2f [expr {$area / $micron / $micron}]]"

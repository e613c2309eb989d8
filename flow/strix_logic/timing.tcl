# Strix logic, routed timing at one corner

# load one corner with the routed parasitics
read_liberty $::env(STRIX_LIBERTY)
read_db $::env(STRIX_ODB)
read_sdc $::env(STRIX_SDC)
read_spef $::env(STRIX_SPEF)
set_propagated_clock [all_clocks]

# count drivers with loads that the extraction left out
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if { $net eq "" || $net eq "NULL" } {
    continue
  }
  set pins [llength [get_pins -quiet -of_objects $net]]
  set ports [llength [get_ports -quiet -of_objects $net]]
  if { $pins + $ports > 1 } {
    puts "unannotated loaded driver $name"
    incr unannotated
  }
}
puts "timing: corner $::env(STRIX_CORNER), $unannotated unannotated loaded drivers"

# report paths and checks
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

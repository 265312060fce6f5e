foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# the derate is set here again, so that the figures carry it whatever the constraints hold
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# unannotated drivers count unless they drive no net, as the tree's dummy loads do
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set unannotated 0
foreach line [split [string trim $annotation] "\n"] {
  set name [string trim $line]
  if {[string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {$pin eq "" || [get_nets -quiet -of_objects $pin] ne "NULL"} {
    incr unannotated
  }
}

with_output_to_variable setup { check_setup -verbose }
puts $setup

report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"
puts "unannotated_drivers $unannotated"
puts "setup_warnings [llength [lsearch -all -not [split $setup "\n"] {}]]"

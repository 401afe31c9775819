read_liberty $::env(CHOP_FLOW_LIBERTY)
read_db $::env(CHOP_FLOW_RESULTS)/6_final.odb
read_sdc $::env(CHOP_FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CHOP_FLOW_RESULTS)/6_final.spef

# rst_n is asynchronous and carries no input delay
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "check_setup end"

puts "clock_period_ns = [get_property [get_clocks clk] period]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 1 -digits 3

# nets with two or more terminals and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted = $unrouted"

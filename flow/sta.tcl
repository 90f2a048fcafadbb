# Timing of the routed counter at one corner (flow/run.py sets the STA_* variables)
set corner $env(STA_CORNER)
set reports $env(STA_REPORTS)

read_liberty $env(STA_LIBERTY)
read_verilog $env(STA_NETLIST)
link_design selftest
read_spef $env(STA_SPEF)
read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

# Every loaded net annotated
# The tree builder's dummy loads drive no net, so theirs are the only outputs allowed without parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set missing 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)\s*$} $line -> name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { set pin [get_ports -quiet $name] }
  set net [get_nets -quiet -of_objects $pin]
  if {$net in {"" NULL}} continue
  puts "unannotated: $name"
  incr missing
}
if {$missing} { error "$missing loaded nets have no parasitics" }

# Constraints complete
with_output_to_variable setup_check { check_setup -verbose }
if {[string trim $setup_check] ne ""} {
  puts $setup_check
  error "check_setup is not clean"
}
foreach clock {refclk clk8} {
  foreach side {max min} {
    if {![llength [find_timing_paths -path_group $clock -path_delay $side]]} {
      error "no $side path is timed on $clock"
    }
  }
}

# Reports
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/$corner.hold.rpt
with_output_to_variable electrical { report_check_types -max_slew -max_capacitance -max_fanout -violators -verbose }
set checks [open $reports/$corner.checks.rpt w]
puts $checks $electrical
close $checks
report_checks -path_delay max -group_path_count 1 -format end -digits 3
report_checks -path_delay min -group_path_count 1 -format end -digits 3

puts "slack $corner setup [format %.4f [worst_slack -max]]"
puts "slack $corner hold [format %.4f [worst_slack -min]]"
puts "electrical $corner [regexp -all {\(VIOLATED\)} $electrical]"

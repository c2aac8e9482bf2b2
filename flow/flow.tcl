# lane_digital through the stock OpenROAD flow on sky130hd, then timed at slow and fast; run in the build folder

set flow_source [file dirname [file normalize [info script]]]
set work [pwd]
set make_flow [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow_source/config.mk WORK_HOME=$work]
set results $work/results/sky130hd/lane_digital/base
set reports $work/reports/sky130hd/lane_digital/base

proc flow_variable {name} {
  global make_flow
  set line [exec {*}$make_flow -s print-$name]
  if {![regexp "^$name: (.*)$" $line -> value]} {
    puts stderr "flow: cannot read $name from the flow configuration: $line"
    exit 1
  }
  return $value
}

# routed block
# The final report step writes 6_final.odb, 6_final.v and the extracted 6_final.spef; the merged GDS
# is not needed for timing and is left out.
if {[catch {exec {*}$make_flow $results/6_final.v >@ stdout 2>@ stderr} message]} {
  puts stderr "flow: ORFS stopped: $message"
  exit 1
}

# timing at both corners
set derate_early 0.95
set derate_late 1.05

define_corners slow fast
foreach corner {slow fast} {
  foreach library [flow_variable [string toupper $corner]_LIB_FILES] {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $flow_source/lane_digital.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early $derate_early
set_timing_derate -late $derate_late

foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -group_path_count 1 -format full_clock_expanded -digits 3 \
    > $reports/timing_${corner}_setup.rpt
  report_checks -path_delay min -scenes $corner -group_path_count 1 -format full_clock_expanded -digits 3 \
    > $reports/timing_${corner}_hold.rpt
}

# the constraints as timed, derates included
write_sdc -no_timestamp $reports/timing_constraints.sdc

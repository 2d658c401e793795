# Clock generator timing report
set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)
close [open $report w]
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Load the routed block at both corners
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Write one section per check and corner
proc section { report title command } {
  set file [open $report a]
  puts $file "== $title"
  close $file
  eval "$command >> $report"
}

foreach corner {slow fast} {
  section $report "$corner setup" \
    "report_checks -path_delay max -scenes $corner -digits 4 -format full_clock_expanded"
  section $report "$corner hold" \
    "report_checks -path_delay min -scenes $corner -digits 4 -format full_clock_expanded"
  for {set k 0} {$k < 5} {incr k} {
    section $report "$corner arrival ph\[$k\] rise" \
      "report_checks -rise_to \[get_ports {ph\[$k\]}\] -path_delay max -scenes $corner -digits 4"
  }
  section $report "$corner checks" \
    "report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes $corner"
}

# Trace each sampling phase and ph_d1 back to its flop
# Each item is instance:cell:sinks, the sinks counted on its output net.
proc sinks { net } {
  set count [llength [$net getBTerms]]
  foreach iterm [$net getITerms] {
    if { [$iterm isInputSignal] } { incr count }
  }
  return $count
}

proc chain { block port } {
  set net [[$block findBTerm $port] getNet]
  set items {}
  for {set step 0} {$step < 4} {incr step} {
    set driver ""
    foreach iterm [$net getITerms] {
      if { [$iterm isOutputSignal] } { set driver [$iterm getInst] }
    }
    if { $driver == "" } { break }
    set master [[$driver getMaster] getName]
    lappend items "[$driver getName]:$master:[sinks $net]"
    if { [string match "*__df*" $master] } { break }
    set inputs {}
    foreach iterm [$driver getITerms] {
      if { [$iterm isInputSignal] && [$iterm getNet] != "NULL" } { lappend inputs [$iterm getNet] }
    }
    if { [llength $inputs] != 1 } { break }
    set net [lindex $inputs 0]
  }
  return $items
}

set block [ord::get_db_block]
set file [open $report a]
puts $file "== netlist"
foreach port {ph[0] ph[1] ph[2] ph[3] ph[4] ph[10]} {
  puts $file "$port [join [chain $block $port] { }]"
}
close $file

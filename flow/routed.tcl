# Routed design at one library corner, with the flow's extracted parasitics

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
  return $::env($name)
}

proc load_routed {} {
  set results [required FLOW_RESULTS]
  read_liberty [required LIBERTY]
  read_db $results/6_final.odb
  read_sdc [required SDC]
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef
}

# Drivers without parasitics are allowed only where nothing is driven (tie and dummy-load
# outputs), so a short or partial SPEF fails here
proc check_parasitics {report} {
  report_parasitic_annotation -report_unannotated > $report
  set file [open $report]
  set lines [split [read $file] "\n"]
  close $file
  if {![regexp {Found (\d+) unannotated drivers} [lindex $lines 0] -> count]} {
    error "no parasitic annotation report"
  }
  foreach line [lrange $lines 1 $count] {
    set pin [get_pins -quiet [string trim $line]]
    if {$pin eq ""} {
      error "unannotated driver [string trim $line] is not a pin"
    }
    # An unconnected pin gives the net NULL
    set net [get_nets -quiet -of_objects $pin]
    if {$net in {"" NULL}} {
      continue
    }
    set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                      [get_ports -quiet -of_objects $net]]
    if {[llength $loads] > 0} {
      error "net [get_full_name $net] has loads but no parasitics"
    }
  }
}

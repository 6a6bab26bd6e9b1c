# Routed cf_seq at one Liberty corner: routing counts, worst setup and hold
# (openroad -exit, settings from FLOW_* environment variables)

foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC FLOW_CORNER FLOW_REPORT FLOW_ROUTING} {
  if { ![info exists ::env($name)] } {
    error "flow_sta: $name is not set"
  }
}
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set report $::env(FLOW_REPORT)

# Design
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set handle [open $report w]
puts $handle "flow report cf_seq $corner"

# Routing
# The detailed router leaves its violations in the database as markers.
if { $::env(FLOW_ROUTING) } {
  set block [ord::get_db_block]
  set markers ""
  foreach category [$block getMarkerCategories] {
    if { [$category getName] == "DRC" } {
      set markers [$category getMarkerCount]
    }
  }
  if { $markers == "" } {
    error "flow_sta: the routed design holds no DRC marker category"
  }

  set unrouted 0
  foreach net [$block getNets] {
    if { [$net getSigType] in {POWER GROUND} } {
      continue
    }
    if { [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] == "NULL" } {
      incr unrouted
    }
  }

  set antenna [check_antennas]

  puts $handle "== routing"
  puts $handle "drc_markers $markers"
  puts $handle "antenna_violations $antenna"
  puts $handle "unrouted_nets $unrouted"
}

# Timing
puts $handle "== setup $corner"
close $handle
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report

set handle [open $report a]
puts $handle "== hold $corner"
close $handle
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report

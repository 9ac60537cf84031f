# DESIGN
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

set corner $::env(FLOW_CORNER)
set prefix $::env(FLOW_OUT)/$corner
set block [[[ord::get_db] getChip] getBlock]

# PARASITICS
# A driver on a net without parasitics would be timed as a bare pin. Unconnected
# outputs (tie cells, the tree's dummy loads) are listed too and do not count.
report_parasitic_annotation -report_unannotated > $prefix.annotation.rpt
set unannotated 0
set report [open $prefix.annotation.rpt]
foreach line [split [read $report] "\n"] {
  set name [string trim $line]
  if { $name == "" || [string match "Found *" $name] } {
    continue
  }
  set terminal [$block findITerm $name]
  if { $terminal == "NULL" } {
    set terminal [$block findBTerm $name]
  }
  if { $terminal == "NULL" } {
    error "unknown driver $name in the annotation report"
  }
  set net [$terminal getNet]
  if { $net != "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 } {
    incr unannotated
  }
}
close $report

# SLACK
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} > $prefix.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} > $prefix.hold.rpt
check_setup -verbose > $prefix.check_setup.rpt

puts "$corner.setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "$corner.hold_slack_ns = [format %.4f [worst_slack -min]]"

# DERATE
# The constraints as the session holds them, read back for the derate figure.
write_sdc $prefix.session.sdc

# UNROUTED NETS
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
# designIsRouted is the flow's own test of the route, so it may raise the count too.
if { $unrouted == 0 && ![$block designIsRouted 1] } {
  set unrouted 1
}
puts "$corner.unrouted_nets = $unrouted"
puts "$corner.unannotated_nets = $unannotated"

# SIZE
# Fill and tap cells have their own master types, so CORE counts the logic alone.
set cells 0
foreach instance [$block getInsts] {
  if { [[$instance getMaster] getType] == "CORE" } {
    incr cells
  }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "$corner.cells = $cells"
puts "$corner.die_width_um = [expr { double([$die dx]) / $micron }]"
puts "$corner.die_height_um = [expr { double([$die dy]) / $micron }]"

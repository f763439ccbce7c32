set results $::env(RESULTS_DIR)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# both corners in one session
define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc flow/wake_seq/constraint.sdc
set_propagated_clock [all_clocks]

if {![file exists $results/6_final.spef]} {
  error "the flow wrote no parasitics ($results/6_final.spef)"
}
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# the RTL's clock gate must come through synthesis as the kit cell
set gates 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getName] eq "sky130_fd_sc_hd__dlclkp_1"} { incr gates }
}
if {$gates != 1} {
  error "$gates sky130_fd_sc_hd__dlclkp_1 clock gates in the routed design, expected one"
}

# a register that lost its clock would leave no path and an infinite slack
set registers [all_registers -edge_triggered]
set clocked [all_registers -edge_triggered -clock clock]
if {[llength $registers] == 0 || [llength $clocked] != [llength $registers]} {
  error "[llength $clocked] of [llength $registers] registers are clocked by clock"
}
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    error "no constrained path ($slack)"
  }
}

set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL" || $markers eq ""} {
  error "the database holds no result of the detailed router"
}

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = [$markers getMarkerCount]"

# Runs under the flow's own make (target run), so RESULTS_DIR and the Liberty lists are set.
set corner $::env(FIGSLOPE_CORNER)
set results $::env(RESULTS_DIR)

proc figure {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "$name could not be read: $value"
  }
  puts [format "%s = %.4g" $name $value]
}

# DESIGN AT ONE CORNER
switch $corner {
  slow    { set libraries $::env(SLOW_LIB_FILES) }
  fast    { set libraries $::env(FAST_LIB_FILES) }
  typical { set libraries $::env(LIB_FILES) }
  default { error "unknown corner $corner" }
}
read_db $results/6_final.odb
foreach library $libraries {
  read_liberty $library
}
set ::clock_tree_built 1
read_sdc $::env(FIGSLOPE_SDC)
read_spef $results/6_final.spef

# TIMING
# The SDC carries the 5% early and late derates on cells and nets.
if {$corner ne "typical"} {
  report_checks -path_delay min_max -format full_clock_expanded -group_path_count 5 \
    > $::env(REPORTS_DIR)/figslope_timing_$corner.rpt
  check_setup -verbose -unconstrained_endpoints > $::env(REPORTS_DIR)/figslope_setup_$corner.rpt
  if {[file size $::env(REPORTS_DIR)/figslope_setup_$corner.rpt] > 0} {
    error "check_setup found unconstrained endpoints at the $corner corner"
  }
  figure setup_slack_${corner}_ns [worst_slack -max]
  figure hold_slack_${corner}_ns [worst_slack -min]
  exit 0
}

# POWER
# Every input toggles on one clock in ten, and OpenSTA carries that activity through the
# logic; the clock runs at 250 MHz.
set_power_activity -input -activity 0.1
report_power > $::env(REPORTS_DIR)/figslope_power.rpt
figure power_uw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]

# ROUTE
drt::check_drc -output_file $::env(REPORTS_DIR)/figslope_drc.rpt
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "the DRC check left no markers category"
}
set drc_violations [$markers getMarkerCount]
set antenna_violations [check_antennas -report_file $::env(REPORTS_DIR)/figslope_antennas.rpt]

# The DRC check does not see a net that was never routed, so those are counted apart.
set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {![$net isSpecial] && $terminals > 1 && [$net getWire] eq "NULL"} {
    incr unrouted_nets
  }
}
figure drc_violations $drc_violations
figure antenna_violations $antenna_violations
figure unrouted_nets $unrouted_nets
figure route_violations [expr {$drc_violations + $antenna_violations + $unrouted_nets}]

# SIZE
# Cells are the logic and its buffers, without tap and fill cells. The area counts taps too.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] eq "CORE"} {
    incr cells
  }
}
set die [[ord::get_db_block] getDieArea]
figure cells $cells
figure cell_area_um2 [expr {[rsz::design_area] * 1e12}]
figure die_width_um [ord::dbu_to_microns [$die dx]]
figure die_height_um [ord::dbu_to_microns [$die dy]]

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set project $::env(PROJECT_DIR)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules   $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

read_db $results/6_final.odb

# the slow corner with maximum RC, the fast one with minimum RC, typical for power
set corners {
  slow    {sky130_fd_sc_hd__ss_100C_1v60.lib max}
  fast    {sky130_fd_sc_hd__ff_n40C_1v95.lib min}
  typical {sky130_fd_sc_hd__tt_025C_1v80.lib nom}
}
define_corners {*}[dict keys $corners]
dict for {corner view} $corners {
  lassign $view lib rc
  read_liberty -corner $corner $liberty/$lib
}
define_process_corner -ext_model_index 0 X
dict for {corner view} $corners {
  lassign $view lib rc
  extract_parasitics -ext_model_file $rules.$rc.calibre
  write_spef $results/6_final_$rc.spef
  read_spef -corner $corner $results/6_final_$rc.spef
}

set ::clock_tree_built 1
source $project/flow/constraint.sdc

proc figure {name value} {
  puts [format "%s = %s" $name $value]
}

# a check's violators, counted from its report, which must read as a table
proc violators {args} {
  sta::redirect_string_begin
  report_check_types {*}$args
  set table [sta::redirect_string_end]
  sta::redirect_string_begin
  report_check_types {*}[lsearch -all -inline -not -exact $args -violators]
  set full [sta::redirect_string_end]
  if {![regexp {Slack\n-+\n} $full]} {
    error "report_check_types $args gave no table"
  }
  set count [regexp -all {\(VIOLATED\)} $table]
  if {$count == 0 && [string trim $table] ne ""} {
    error "report_check_types $args: unread lines\n$table"
  }
  return $count
}

proc metric {file key} {
  set channel [open $file]
  set text [read $channel]
  close $channel
  if {![regexp "\"$key\": (\[0-9\]+)" $text -> value]} {
    error "$file has no $key"
  }
  return $value
}

# timing at the slow and fast corners, the derate from the constraints
set setup {}
set hold {}
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  lappend setup [sta::worst_slack_scene $scene max]
  lappend hold  [sta::worst_slack_scene $scene min]
}
if {[tcl::mathfunc::max {*}$setup {*}$hold] > 1e-6} {
  error "a corner has no timed path"
}
figure setup_slack_ns [format %.3f [expr {[tcl::mathfunc::min {*}$setup] * 1e9}]]
figure hold_slack_ns  [format %.3f [expr {[tcl::mathfunc::min {*}$hold] * 1e9}]]

# violations: detailed routing, antennas on the final wires, and electrical
# rules and pulse width at both corners
set channel [open $reports/5_route_drc.rpt]
set routing [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel
if {$routing != [metric $::env(LOG_DIR)/5_2_route.json detailedroute__route__drc_errors]} {
  error "5_route_drc.rpt and the route metrics disagree"
}
set antenna [check_antennas -report_file $reports/final_antennas.log]
set electrical 0
set pulse 0
foreach corner {slow fast} {
  incr electrical [violators -scenes $corner -max_slew -violators]
  incr electrical [violators -scenes $corner -max_capacitance -violators]
  incr pulse [violators -scenes $corner -min_pulse_width -violators]
}
figure routing_violations $routing
figure antenna_violations $antenna
figure electrical_violations $electrical
figure pulse_width_violations $pulse
figure violations [expr {$routing + $antenna + $electrical + $pulse}]

# Power at the typical corner with nominal RC. Every clock runs at its period
# (ARM at 40 ns too), and each data input makes 0.1 transitions a period.
set_power_activity -input -activity 0.1
sta::redirect_string_begin
report_power -scene typical -digits 6
set power [sta::redirect_string_end]
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> watts]} {
  error "report_power gave no total\n$power"
}
figure power_mw [format %.3f [expr {$watts * 1e3}]]

# Power at a conversion rate: one conversion every 10 us of a 300 ns input.
# ARM and RUN rise and fall once a conversion. CNC runs for the 300 ns coarse
# step and CNF for one beat, R = 32 fast periods, each at its constraint
# period (shorter than the rings' own), so the clocks keep their rate while
# they run and the clock periods below give the same toggles on average.
# SYSCLK runs throughout, and the data inputs keep 0.1 transitions a period.
set conversion_interval 10000.0
set coarse_time 300.0
set fine_time [expr {32 * $cnf_period}]
create_clock -name cnc -period [expr {$cnc_period * $conversion_interval / $coarse_time}] [get_ports cnc]
create_clock -name cnf -period [expr {$cnf_period * $conversion_interval / $fine_time}] [get_ports cnf]
create_clock -name arm -period $conversion_interval [get_ports arm]
create_generated_clock -name run -source [get_ports arm] -divide_by 1 {*}$sense $run_gate
sta::redirect_string_begin
report_power -scene typical -digits 6
set power [sta::redirect_string_end]
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> watts]} {
  error "report_power gave no total\n$power"
}
figure power_rate_mw [format %.3f [expr {$watts * 1e3}]]

# area
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die_width  [ord::dbu_to_microns [$die dx]]
set die_height [ord::dbu_to_microns [$die dy]]
set core_area  [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
figure die_width_um  [format %.2f $die_width]
figure die_height_um [format %.2f $die_height]
figure area_um2      [format %.1f [expr {$die_width * $die_height}]]
figure cells         $cells
figure cell_area_um2 [format %.1f $cell_area]
figure utilization_pct [format %.1f [expr {100.0 * $cell_area / $core_area}]]

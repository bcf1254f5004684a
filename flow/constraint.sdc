source /opt/signoff/sdc.tcl

set cnc_period    10.0
set cnf_period    9.4
set sysclk_period 10.0
set arm_period    40.0

# DETECT settled before and held after CNF's falling edge at tt, ss_cold and
# ff_hot, in ns, from the crossing sweep of 6f35cc7 with align_logic drawn
# (make sweep, detector delay D of 1183, 2035 and 825 ps)
set detect_settle_ns {tt 4.46 ss_cold 2.50 ff_hot 4.80}
set detect_hold_ns   {tt 7.48 ss_cold 8.74 ff_hot 6.95}

set system_input_ns  {0.5 3.0}
set system_output_ns {0.0 3.0}
set analog_output_ns 10.0

# inputs of the gates, not registers, that a net reaches through buffers and inverters
proc gates_behind {net} {
  set gates {}
  set nets [list $net]
  while {[llength $nets]} {
    set nets [lassign $nets net]
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == input"] {
      if {[get_property $pin is_register_clock]} continue
      set cell [get_cells -of_objects $pin]
      set master [get_lib_cells -of_objects $cell]
      if {[get_property $master is_buffer] || [get_property $master is_inverter]} {
        # the tree's dummy loads drive no net
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
          if {[$output net] ne "NULL"} { lappend nets [$output net] }
        }
      } else {
        lappend gates $pin
      }
    }
  }
  return $gates
}

# clocks
create_clock -name cnc    -period $cnc_period    [get_ports cnc]
create_clock -name cnf    -period $cnf_period    [get_ports cnf]
create_clock -name sysclk -period $sysclk_period [get_ports sysclk]

# ARM has no period. A conversion holds it high for up to 300 ns, and the
# result is loaded about three sysclk periods after run falls, so 40 ns (20 ns
# high and low) is shorter than any arming cycle and every check within ARM's
# own domain is harder than in use.
create_clock -name arm -period $arm_period [get_ports arm]

# ARM clocks only the armed flop and the trim and count latches. Where it
# gates run and the end flags' clear it is a control, so its clock stops at
# those gates and no tree is built into the counters' clears.
set_sense -type clock -stop_propagation -clocks [get_clocks arm] [gates_behind [get_nets arm]]

# The gate that drives a net through the buffers and inverters on the way,
# and the inversions between them. The flow clones an inverter in a clock's
# path next to its registers, so the clock is defined ahead of it.
proc driving_gate {net} {
  set inversions 0
  while 1 {
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $driver] != 1} { error "[get_full_name $net] has no single driver" }
    set cell [get_cells -of_objects $driver]
    set master [get_lib_cells -of_objects $cell]
    if {[get_property $master is_inverter]} {
      incr inversions
    } elseif {![get_property $master is_buffer]} {
      return [list $driver [expr {$inversions % 2}]]
    }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
}

# The overflow flop and the run's mode are clocked by run's rise, and the
# end toggle by its fall. Run is ARM gated by the armed flop and the result
# handshake, so its clock is generated from ARM at that gate, and stops where
# run clears the counters. The clock is made only once the tree is built, so
# the tree builder never sees it, and these few flops need no tree of their
# own.
set clock_groups [list -group cnc -group cnf -group sysclk -group arm]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  lassign [driving_gate [get_nets run]] run_gate inverted
  set sense [expr {$inverted ? "-invert" : ""}]
  create_generated_clock -name run -source [get_ports arm] -divide_by 1 {*}$sense $run_gate
  set_sense -type clock -stop_propagation -clocks [get_clocks run] \
    [gates_behind [get_nets -of_objects $run_gate]]
  set clock_groups [list -group cnc -group cnf -group sysclk -group {arm run}]
  set_propagated_clock [all_clocks]
}

# The controller's counts cross between the rings' clocks only where the
# detector's order of edges holds them still. The results reach sysclk after
# the two-flop synchroniser of the end toggle, and are held until the load
# answers it. The period window reaches the slow ring's domain through its
# own two flops, and the slow ring's running flag reaches sysclk likewise.
# No crossing is timed.
unset_clock_groups -asynchronous -name domains
set_clock_groups -name domains -asynchronous {*}$clock_groups

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DETECT counts from CNF's fall, so its latest arrival is the shortest period
# less the shortest settling time, and its earliest the shortest hold time
set detect_max [expr {$cnf_period - [tcl::mathfunc::min {*}[dict values $detect_settle_ns]]}]
set detect_min [tcl::mathfunc::min {*}[dict values $detect_hold_ns]]
set_input_delay -clock cnf -clock_fall -max $detect_max [get_ports detect]
set_input_delay -clock cnf -clock_fall -min $detect_min [get_ports detect]

# Both resets assert at once and are released apart from any clock. sys_rst_n
# is retimed by its own two-flop synchroniser, and rst_n holds run low, so the
# rings and their clocks stand still when it is released. The release is
# bounded but not held to a clock edge.
set resets [get_ports {rst_n sys_rst_n}]
set_max_delay $sysclk_period -ignore_clock_latency -from $resets
set_false_path -hold -from $resets

# The trim copy's data comes from sysclk registers, a crossing that is not
# timed, so the latches lend no time and their outputs count from ARM's fall.
set_max_time_borrow 0.0 [get_clocks arm]

# analog side, at least 10 ns ahead of ARM's rise
set analog_outputs [get_ports {run ring_ctl_s[*] ring_ctl_f[*]}]
set_output_delay -clock arm -max $analog_output_ns $analog_outputs
set_output_delay -clock arm -min 0.0 $analog_outputs

# system side
set system_inputs  [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set system_outputs [get_ports {reg_read_data[*] dout[*] done ovf}]
set outside [at_mean_arrival sysclk]
set_input_delay  {*}$outside -min [lindex $system_input_ns 0]  $system_inputs
set_input_delay  {*}$outside -max [lindex $system_input_ns 1]  $system_inputs
set_output_delay {*}$outside -min [lindex $system_output_ns 0] $system_outputs
set_output_delay {*}$outside -max [lindex $system_output_ns 1] $system_outputs

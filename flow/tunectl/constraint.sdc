# tunectl: timing constraints (clk = clk_ref at 1 MHz, sky130hd, the stock flow and sign-off alike)
current_design tunectl

# clock: clk_ref, 1 MHz (the 0.5 MHz setting is slower)
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# forwarded clocks: sc_clk = clk & sc_en_n, cmp_clk = clk & cmp_en_n (an AND behind negedge enable flops);
# -combinational keeps their latency on the clock's own path, not through the enable's register
create_generated_clock -name sc_clk -source [get_ports clk] -combinational [get_ports sc_clk]
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

# tree: once it is built (::clock_tree_built), every clock is propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }

# derate: 5% early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: a buf_4 drives every input, 10 fF loads every output
set data_in  [all_inputs -no_clocks]
set data_out [get_ports {chop dvinv rep_en rst_int park code[*] locked clamped}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# budgets: before the tree, against clk at the port; once it is built (::clock_tree_built, set by
# post_cts.tcl), against the posedge register whose clock arrives nearest the mean of them all
proc tunectl_budget_clock {} {
  if {![info exists ::clock_tree_built] || !$::clock_tree_built} { return [list -clock clk] }
  sta::worst_slack_cmd max
  set arrivals {}
  foreach pin [all_registers -rise_clock clk -clock_pins] {
    # arrival: the late rise at the slowest corner loaded
    set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise max]
    if {$path eq "NULL"} continue
    lappend arrivals [list [$path arrival] $pin]
  }
  if {![llength $arrivals]} { error "tunectl_budget_clock: no register clock pin has an arrival" }
  set mean [expr {[tcl::mathop::+ {*}[lmap a $arrivals {lindex $a 0}]] / [llength $arrivals]}]
  set best [lindex [lsort -real -index 0 [lmap a $arrivals {list [expr {abs([lindex $a 0] - $mean)}] [lindex $a 1]}]] 0]
  return [list -clock clk -reference_pin [lindex $best 1]]
}
set budget [tunectl_budget_clock]

# io: 20% of the period each way, from 0 at the earliest (the ports' peers sit on the same clk_ref tree)
set_input_delay  {*}$budget -max [expr {0.2 * $clk_period}] $data_in
set_input_delay  {*}$budget -min 0.0 $data_in
set_output_delay {*}$budget -max [expr {0.2 * $clk_period}] $data_out
set_output_delay {*}$budget -min 0.0 $data_out

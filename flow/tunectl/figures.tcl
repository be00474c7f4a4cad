# tunectl: one corner's figures on the flow's final design, in an openroad session of its own
# inputs (environment): TUNECTL_CORNER (slow, fast or tt), TUNECTL_LIB (its Liberty), TUNECTL_RESULTS (the
# flow's results folder), TUNECTL_SDC (the committed SDC); each figure is printed as a line 'figure: NAME = VALUE'
set corner  $::env(TUNECTL_CORNER)
set results $::env(TUNECTL_RESULTS)

# design: one corner's Liberty, the routed database, the flow's SPEF (OpenRCX, nominal RC)
read_liberty $::env(TUNECTL_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# constraints: the committed SDC on the built tree, as sign-off reads it
set ::clock_tree_built 1
source $::env(TUNECTL_SDC)

proc figure {name value} { puts "figure: $name = $value" }

# timing: worst setup and hold slack over every check (register, port, recovery, removal)
if {$corner eq "slow" || $corner eq "fast"} {
  report_checks -path_delay min_max -format full_clock_expanded -digits 3
  check_setup -verbose
  figure setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]
  figure hold_slack_ns  [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]
}

# cells: every instance, and those that are neither fill, tap nor decap
if {$corner eq "tt"} {
  set all 0
  set logic 0
  foreach inst [[ord::get_db_block] getInsts] {
    incr all
    if {![regexp {__(fill|tapvpwrvgnd|decap)_} [[$inst getMaster] getName]]} { incr logic }
  }
  figure cells_all $all
  figure cells_logic $logic
}

# power: vector-less at tt (an estimate). Activity, in transitions per clk period: the data inputs
# change rarely (interval and cal are settings, dec changes at most once a measurement, rst_n once),
# so 0.01; the down-counter cnt counts every period in every state, so bit k toggles at 2^-k; the
# other registers and the gates follow by propagation; the clocks toggle twice a period.
if {$corner eq "tt"} {
  set_power_activity -input -activity 0.01
  set bits 0
  foreach cell [all_registers -cells] {
    if {[regexp {^cnt\[([0-9]+)\]} [get_full_name $cell] -> k]} {
      set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
        -activity [expr {1.0 / (1 << $k)}]
      incr bits
    }
  }
  if {$bits != 16} { error "power: found $bits of the 16 registers of cnt" }
  report_power -digits 6
}

# flow: tunectl through the stock OpenROAD flow

`flow/tunectl.py` takes rtl/tunectl.sv (top tunectl, default parameters) through OpenROAD-flow-scripts
at `$FLOW_HOME` on sky130hd with the flow's own Makefile (`make -C $FLOW_HOME DESIGN_CONFIG=...
WORK_HOME=... finish`): Yosys with its slang front end, floorplan, placement, clock tree, global and
detailed routing, fill, the final report and the GDS. Then it times the final design (6_final.odb and
the flow's SPEF) in one openroad session for each corner, each with only that corner's Liberty and the
committed SDC, and prints the figures.

Run from anywhere; it needs `FLOW_HOME` (ORFS's flow folder), `PDK_ROOT` (sky130A) and make, yosys,
openroad and klayout on PATH, nothing else outside the repo:

    python3 flow/tunectl.py
    env -i PATH=$PATH PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME bash -c 'python3 flow/tunectl.py'

Every run is a whole run (the design's folders are emptied first), on 2 cores (NUM_CORES). Outputs
go to build/flow/ (or `$SIGNOFF_DIR` when set): ORFS's logs/, objects/, reports/ and results/ under
sky130hd/tunectl/base/, flow.log (make's output), figures_slow.log, figures_fast.log and
figures_tt.log (the sessions' reports), and home/ (HOME for the tools). Progress goes to stderr; a
missing report, a line that cannot be parsed or a failing step ends it with a non-zero exit, never
with a zero in a figure's place.

| file | what |
|---|---|
| tunectl.py | the script: checks, make, the three sessions, the figures |
| tunectl/config.mk | ORFS design configuration: slang, CORNERS = slow fast (ss_100C_1v60, ff_n40C_1v95, sign-off's), HOLD_SLACK_MARGIN, floorplan, hooks |
| tunectl/constraint.sdc | clk = clk_ref at 1 MHz, uncertainty, sc_clk and cmp_clk as -combinational generated clocks on their ports, 5% derate early and late, buf_4 drivers, 10 fF loads, port budgets of 20% of the period against the registers' mean clock arrival once the tree is built |
| tunectl/post_cts.tcl | POST_CTS_TCL (with SKIP_CTS_REPAIR_TIMING = 1): the SDC read again on the built tree, then repair_timing and legalisation |
| tunectl/pad_conb.tcl | PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL: a site of padding either side of conb_1 (npc.2) |
| tunectl/figures.tcl | one corner's session: slack at slow and fast, cell counts and power at tt |

What it prints on stdout, one `name = number` a line:

| name | what, from where |
|---|---|
| flow_drc_violations | the detailed router's violations (5_2_route.json), checked against the entries of 5_route_drc.rpt |
| flow_setup_slack_slow_ns | worst setup slack (register, port and recovery checks) at the slow corner, ss_100C_1v60 alone |
| flow_hold_slack_fast_ns | worst hold slack (hold and removal) at the fast corner, ff_n40C_1v95 alone |
| flow_cells | every instance of the final design, fill and tap cells included (6_report.json, checked against the database) |
| flow_cells_logic | the same without fill, tap and decap cells (this flow places no decap) |
| flow_power_tt_uw | OpenSTA report_power at tt_025C_1v80 on the final design and SPEF: a vector-less estimate. Activity: 0.01 transitions a period on the data inputs, 2^-k on bit k of the down-counter cnt, propagated elsewhere |
| flow_area_um2 | core area (6_report.json) |

Limits of these figures: the SPEF is the flow's (OpenRCX, nominal RC), where sign-off takes max RC at
slow and min RC at fast; HOLD_SLACK_MARGIN covers that. OpenSTA infers no clock-gating check at the
two AND gates that make sc_clk and cmp_clk, because their gated clocks reach only output ports, so
the enables (negedge flops, half a period from the gates' active edge) are not timed there, and
check_setup lists sc_clk and cmp_clk as outputs without an output delay.

# tunectl: POST_CTS_TCL, the timing repair on the built tree (SKIP_CTS_REPAIR_TIMING = 1)
# budgets: the SDC read again with the tree built, so the ports count from the registers' mean clock arrival
set ::clock_tree_built 1
source $::env(TUNECTL_SDC)
estimate_parasitics -placement
# repair: setup and hold at both corners, hold with HOLD_SLACK_MARGIN
repair_timing_helper
# legalise: the repair's buffers, conb_1 padded (pad_conb.tcl, PRE_CTS_TCL)
detailed_placement
check_placement -verbose
estimate_parasitics -placement

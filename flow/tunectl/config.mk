# tunectl: ORFS design configuration (sky130hd), read by flow/tunectl.py
# paths: CIRTRI_ROOT is the project's root, set by flow/tunectl.py
export DESIGN_NAME     = tunectl
export DESIGN_NICKNAME = tunectl
export PLATFORM        = sky130hd

# sources: the RTL through Yosys's slang front end, default parameters
export VERILOG_FILES      = $(CIRTRI_ROOT)/rtl/tunectl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CIRTRI_ROOT)/flow/tunectl/constraint.sdc
# sdc: SDC_FILE is unset after CTS, so post_cts.tcl finds the SDC under this name
export TUNECTL_SDC        = $(SDC_FILE)

# synthesis: abc's speed script at the real period gives fewer cells than its area script here; the
# period is given in ps (1 us), since the SDC's number (in ns) would be read as ps
export ABC_AREA              = 0
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# corners: the stock flow repairs every corner listed: the kit's slow and fast Liberty, sign-off's corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan: a small square core for about 440 cells (tap cells included)
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.70

# repair: a hold margin at the fast corner, for sign-off's min RC there; the post-CTS repair runs in
# post_cts.tcl, after the SDC is read again on the built tree (port budgets from the mean clock arrival)
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CIRTRI_ROOT)/flow/tunectl/post_cts.tcl
export TNS_END_PERCENT        = 100

# placement: conb_1 padded in every session that legalises (detail place, CTS, global route)
export PRE_DETAIL_PLACE_TCL = $(CIRTRI_ROOT)/flow/tunectl/pad_conb.tcl
export PRE_CTS_TCL          = $(CIRTRI_ROOT)/flow/tunectl/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CIRTRI_ROOT)/flow/tunectl/pad_conb.tcl

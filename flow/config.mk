# ARITS controller through the stock OpenROAD flow (ORFS in $(FLOW_HOME)), platform sky130hd.
# Run by benches/flow.py, which sets ARITS_ROOT (the project's root) and WORK_HOME (its own run
# folder), NUM_CORES and a short TMPDIR.

export DESIGN_NAME = arits_ctrl
export DESIGN_NICKNAME = arits_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ARITS_ROOT)/rtl/arits_ctrl.sv
export SDC_FILE = $(ARITS_ROOT)/flow/arits_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Slow is cold and low (ss, -40 C, 1.60 V); fast is hot and high (ff, 100 C, 1.95 V): the kit's
# Liberty nearest the specification's ss and ff corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# About 870 cells, 7,700 um2 in the flow's own synthesis (without abc)
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# Repair against the derated checks with some margin
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

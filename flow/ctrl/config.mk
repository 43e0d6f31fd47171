export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

CTRL_ROOT = $(abspath $(dir $(DESIGN_CONFIG))/../..)

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE      = $(CTRL_ROOT)/flow/ctrl/constraint.sdc

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# The routed gates are simulated as transistors at every corner. The kit's SPICE model of
# dlygate4sd3_1 stops ngspice at ss and -20 C (a BSIM parameter check fails on one of its
# PMOS bins), so hold repair must use other delay cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# FLOORPLAN
# The power grid needs one met4 and one met5 strap inside the core, which sets the size
# rather than the few dozen cells.
export CORE_UTILIZATION  = 10
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.5

export EQUIVALENCE_CHECK = 0

# ---------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the correction logic
# ---------------------------------------------------------------------------
export LUMPA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export LUMPA_ROOT := $(abspath $(LUMPA_FLOW)/../..)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = lumpa_correct
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LUMPA_ROOT)/rtl/lumpa_correct.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LUMPA_FLOW)/constraint.sdc

# SDC_FILE is unset by the time the tree is built, so the hook that reads
# the constraints again finds them under this name.
export LUMPA_SDC          = $(LUMPA_FLOW)/constraint.sdc

# The flow reads the synthesis target from the first -period in the SDC,
# which there names a Tcl variable, so the target is set here (in ps).
export ABC_CLOCK_PERIOD_IN_PS = 100000
export ABC_AREA               = 1

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# ---------------------------------------------------------------------------
# Corners and repair
# ---------------------------------------------------------------------------
LUMPA_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LUMPA_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LUMPA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LUMPA_FLOW)/post_cts.tcl

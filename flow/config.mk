# Logic flow configuration
# flow/run.sh passes DESIGN_CONFIG, WORK_HOME and NUM_CORES. The platform has no LVS deck, so no LVS is run.
JARLO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
JARLO_ROOT := $(patsubst %/,%,$(dir $(JARLO_FLOW)))

export PLATFORM        = asap7
export DESIGN_NAME     = jarlo_ctrl
export DESIGN_NICKNAME = jarlo_ctrl

# SystemVerilog through the slang frontend that this Yosys has built in (read_slang, no plugin to load);
# the package first, as slang reads all files at once.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(JARLO_ROOT)/rtl/jarlo_pkg.sv $(JARLO_ROOT)/rtl/jarlo_ctrl.sv
export SDC_FILE           = $(JARLO_FLOW)/constraint.sdc

# Synthesis at the slow library corner (the platform's default is the fast one); placement, the clock tree,
# repair and the final timing at both corners, so that hold is repaired at the fast corner and setup at the
# slow one. 20 ps of hold margin for the difference between the flow's estimate and the routed result.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# A small block of about a thousand cells: a square core at 40 % utilisation leaves the router room.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

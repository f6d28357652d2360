export DESIGN_NAME = joivane_logic
export DESIGN_NICKNAME = joivane_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(JOIVANE_ROOT)/rtl/joivane_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(JOIVANE_ROOT)/flow/constraint.sdc
export ABC_AREA = 1

# CORNERS
# The slow and fast Liberty files come from flow/run.sh, which times the routed block with the same ones
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export NUM_CORES = 2

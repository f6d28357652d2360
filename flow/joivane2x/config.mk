export DESIGN_NAME = joivane2x_logic
export DESIGN_NICKNAME = joivane2x_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(JOIVANE_ROOT)/rtl/joivane2x_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(JOIVANE_ROOT)/flow/joivane2x/constraint.sdc
export ABC_AREA = 1

# CORNERS
# The slow and fast Liberty files come from flow/run.sh, which times the routed block with the same ones
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 40 cells at the single logic's 40 % would leave a core too narrow for the met4 straps of the power grid
export CORE_UTILIZATION = 10
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export NUM_CORES = 2

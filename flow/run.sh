#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

# DESIGN
# The correction logic of one instance by default, or the interleaving logic of joivane2x
design=${1:-joivane_logic}
case $design in
  joivane_logic) config=$root/flow; default_run=$root/build/flow ;;
  joivane2x_logic) config=$root/flow/joivane2x; default_run=$root/build/flow2x ;;
  *) echo "flow: unknown design '$design'" >&2; exit 1 ;;
esac
run=$(realpath -m "${SIGNOFF_DIR:-$default_run}")
mkdir -p "$run"
export JOIVANE_ROOT=$root
export FLOW_SDC=$config/constraint.sdc
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ROUTED BLOCK
# The flow writes its results, logs and reports under the run folder, never under FLOW_HOME
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config/config.mk" WORK_HOME="$run" route) > "$run/flow.log" 2>&1; then
  tail -n 40 "$run/flow.log" >&2
  echo "flow: the OpenROAD flow failed; see $run/flow.log" >&2
  exit 1
fi

# TIMING AND CHECKS OF THE ROUTED BLOCK
export FLOW_RESULTS=$run/results/sky130hd/$design/base
export FLOW_REPORTS=$run/reports/sky130hd/$design/base
openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" > "$run/report.log" 2>&1 || {
  tail -n 40 "$run/report.log" >&2
  echo "flow: the timing report failed; see $run/report.log" >&2
  exit 1
}
python3 -m joivane.flow_report "$run/report.log" "$FLOW_REPORTS/check_drc.rpt"

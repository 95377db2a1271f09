#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# The run starts again under the peak-memory watch, which prints
# peak_memory_mb for the run-time report once the run ends.
[[ -n ${PEAK_MEMORY_WATCHED:-} ]] || exec python3 "$root/benches/peak_memory.py" "$0" "$@"

work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# fresh run, so that no figure comes from an earlier one
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"
cd "$work"

# The flow's picture writer wants a runtime folder, kept here too.
export XDG_RUNTIME_DIR=$work/runtime
mkdir -p "$XDG_RUNTIME_DIR"
chmod 700 "$XDG_RUNTIME_DIR"

flow=(make -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk"
      SEQUENCER_ROOT="$root"
      WORK_HOME="$work"
      NUM_CORES=2
      OPENROAD_EXE="$(command -v openroad)"
      YOSYS_EXE="$(command -v yosys)")

if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "stock flow failed, log in $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

# ------------------------------------------------------------------------------
# Timing at each corner alone
# ------------------------------------------------------------------------------
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A liberty=(
  [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  rm -f "$reports/sequencer_$corner.rpt"
  CORNER_NAME=$corner LIBERTY=${liberty[$corner]} RESULTS=$results \
  REPORT=$reports/sequencer_$corner.rpt \
  PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
    openroad -no_init -exit "$root/flow/report_corner.tcl" > "$work/sta_$corner.log" 2>&1 || {
      tail -20 "$work/sta_$corner.log" >&2
      echo "timing at the $corner corner failed" >&2
      exit 1
    }
done

python3 "$root/flow/flow_figures.py" --route "$logs/5_2_route.json" \
  --slow "$reports/sequencer_slow.rpt" --fast "$reports/sequencer_fast.rpt"

# ------------------------------------------------------------------------------
# Testbench on the routed netlist
# ------------------------------------------------------------------------------
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SIGNOFF_DIR=$work/gate "$root/tb/run.sh" --prefix gate_ \
  "$results/6_final.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"

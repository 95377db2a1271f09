#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   compile and run the sequencer testbench
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl/sequencer.sv}
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

iverilog -g2012 -Wall -s sequencer_tb -o "$work/sequencer_tb.vvp" \
  "$root/tb/sequencer_tb.sv" "$rtl"
vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log" || true
grep -v '^failures = \|^unknown_outputs = \|\$finish called' "$work/sequencer_tb.log" || true

# Both figures must come from a finished run, so a crash or a watchdog stop fails here.
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/sequencer_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/sequencer_tb.log")
if [[ -z $failures || -z $unknown ]]; then
  echo "sequencer testbench did not finish" >&2
  exit 1
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"

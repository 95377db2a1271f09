#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   compile and run the sequencer testbench
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# The run starts again under the peak-memory watch, which prints
# peak_memory_mb for the run-time report once the run ends.
[[ -n ${PEAK_MEMORY_WATCHED:-} ]] || exec python3 "$root/benches/peak_memory.py" "$0" "$@"

prefix=
if [[ ${1:-} == --prefix ]]; then
  prefix=$2
  shift 2
fi
sources=("$@")
(( ${#sources[@]} )) || sources=("$root/rtl/sequencer.sv")
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

for source in "${sources[@]}"; do
  [[ -s $source ]] || { echo "missing design source $source" >&2; exit 1; }
done

# The kit's cell models draw many "sorry" notes on their specify blocks, so the
# compiler's output is shown only when it fails.
rm -f "$work/sequencer_tb.vvp" "$work/sequencer_tb.log"
if ! iverilog -g2012 -Wall -Wno-timescale -s sequencer_tb -o "$work/sequencer_tb.vvp" \
     "$root/tb/sequencer_tb.sv" "${sources[@]}" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  exit 1
fi
vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log" || true
grep -v '^failures = \|^unknown_outputs = \|\$finish called' "$work/sequencer_tb.log" || true

# Both figures must come from a finished run, so a crash or a watchdog stop fails here.
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/sequencer_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/sequencer_tb.log")
if [[ -z $failures || -z $unknown ]]; then
  echo "sequencer testbench did not finish" >&2
  exit 1
fi
echo "${prefix}failures = $failures"
echo "${prefix}unknown_outputs = $unknown"

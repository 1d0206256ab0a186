#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "trim_reg.sh: SIGNOFF_DIR is not set; the flow runs only in a bench folder" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "trim_reg.sh: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
  exit 1
fi
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "trim_reg.sh: $tool is not installed" >&2; exit 1; }
done

work="$(cd "$SIGNOFF_DIR" && pwd)/orfs"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish drc > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "trim_reg.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s" >&2

tclsh "$root/flow/figures.tcl" "$work/logs/ihp-sg13g2/trim_reg/base" "$work/reports/ihp-sg13g2/trim_reg/base"

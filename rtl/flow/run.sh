#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$flow/../.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
if [ -z "$run" ]; then
  echo "usage: $0 RUN_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kits}"
mkdir -p "$run"
run=$(cd "$run" && pwd)
variant=ctrl
work=$run/orfs
rm -rf "$work"

# flow
start=$(date +%s)
# A calling make's flags and overrides would reach the flow's make, so they are dropped.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" finish \
    DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=$variant NUM_CORES=1 \
    > "$run/flow.log" 2>&1; then
  tail -n 20 "$run/flow.log" >&2
  echo "error: the flow failed, see $run/flow.log" >&2
  exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s"

# figures
cd "$root"
python3 -m horlux.flow_report \
  --reports "$work/reports/ihp-sg13g2/horlux_ctrl/$variant" \
  --logs "$work/logs/ihp-sg13g2/horlux_ctrl/$variant"
